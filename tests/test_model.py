import math
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from measure.response import StepResponse
from measure import vectfit
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL = [KIT / "primitives.v", KIT / "sky130_fd_sc_hd.v", ROOT / "rtl/sequencer.sv",
         ROOT / "model/rational.sv", ROOT / "model/siklo.sv"]


RULE_MESSAGE = re.compile(r"siklo: ([A-Z_]+): ")


def run(command, folder, timeout=300):
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, " ".join(command) + "\n" + (result.stdout + result.stderr)[-3000:]
    return result.stdout + result.stderr


def icarus(folder, top, sources, parameters=(), arguments=()):
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", "run.vvp"]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    run(command + [str(path) for path in sources], folder, timeout=120)
    return run(["vvp", "-n", "run.vvp"] + list(arguments), folder)


def verilator(folder, top, sources, parameters=()):
    """Builds a testbench and gives the path of its binary."""
    command = ["verilator", "--binary", "--timing", "-j", "2", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "--top-module", top, "-o", top]
    command += [f"-G{name}={value}" for name, value in parameters]
    run(command + [str(path) for path in sources], folder, timeout=600)
    return folder / "obj_dir" / top


def figures(text):
    """The 'name = value' lines of a testbench, as strings."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    assert found, "the testbench printed no figures:\n" + text[-2000:]
    return found


def rules(text):
    return Counter(RULE_MESSAGE.findall(text))


def biquad(frequency, q):
    w0 = 2 * math.pi * frequency
    pole = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    residue = w0 * w0 / (2j * pole.imag)
    return pole, residue


def test_section_holds_a_butterworth_biquad(tmp_path):
    pole, residue = biquad(1e6, 1 / math.sqrt(2))
    sources = [ROOT / "model" / "rational.sv", ROOT / "tests" / "cases" / "section_step.sv"]
    icarus(tmp_path, "section_step", sources,
           [("POLE_RE", pole.real), ("POLE_IM", pole.imag), ("RESIDUE_RE", residue.real),
            ("RESIDUE_IM", residue.imag)])
    response = StepResponse(np.loadtxt(tmp_path / "section_step.txt"), 0.5e-9)
    assert response.dc == pytest.approx(1.0, rel=1e-6)
    assert response.f3db() == pytest.approx(1e6, rel=1e-3)
    for frequency in (16e6, 32e6):
        exact = 40 * math.log10(frequency / 1e6) + 10 * math.log10(1 + (1e6 / frequency) ** 4)
        assert response.attenuation_db(frequency) == pytest.approx(exact, abs=0.1)


def test_vector_fit_recovers_a_miller_amplifier():
    frequency = np.logspace(2, 9.3, 150)
    s = 2j * np.pi * frequency
    dominant, second, zero, third = (2 * np.pi * value for value in (5e3, 300e6, 2e9, 1.2e9))
    gain = 1e4 * (1 - s / zero) / ((1 + s / dominant) * (1 + s / (0.7 * second) + (s / second) ** 2)
                                  * (1 + s / third))
    model = vectfit.fit(frequency, gain, order=6)
    assert vectfit.error(model, frequency, gain) < 1e-6
    assert np.all(model.poles.real < 0)


def test_step_response_refuses_an_unsettled_record():
    samples = 1 - np.exp(-np.arange(100) / 50.0)
    with pytest.raises(MeasureError, match="not settled"):
        StepResponse(samples, 1e-9)


def test_model_runs_alike_in_icarus_and_verilator(tmp_path):
    sources = MODEL + [ROOT / "benches/model_response.sv"]
    parameters = [("SAMPLES", 2000), ("SETTLE", 1000.0)]

    icarus_folder = tmp_path / "icarus"
    icarus_folder.mkdir()
    icarus_log = icarus(icarus_folder, "model_response", sources, parameters)

    verilator_folder = tmp_path / "verilator"
    verilator_folder.mkdir()
    binary = verilator(verilator_folder, "model_response", sources, parameters)
    verilator_log = run([str(binary)], verilator_folder)

    # The bench keeps to every operating rule.
    assert not rules(icarus_log) and not rules(verilator_log), icarus_log + verilator_log

    for code in range(8):
        name = f"response_code{code}.txt"
        first = np.loadtxt(icarus_folder / name, skiprows=1)
        second = np.loadtxt(verilator_folder / name, skiprows=1)
        assert len(first) == len(second) == 2001
        assert np.ptp(first) > 0.02
        assert np.max(np.abs(first - second)) < 1e-9


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_shipped_parameters_load(tmp_path, corner):
    path = ROOT / "model" / "parameters" / f"{corner}.txt"
    assert path.is_file(), f"{path} is missing, run 'make model-parameters'"
    icarus(tmp_path, "model_response", MODEL + [ROOT / "benches/model_response.sv"],
           [("PARAMETERS", f'"{path}"'), ("SAMPLES", 8000), ("SETTLE", 2000.0)])
    samples = np.loadtxt(tmp_path / "response_code3.txt", skiprows=1)
    step = samples[-1] - samples[0]
    assert np.all(np.isfinite(samples))
    assert 0.8 * 25e-3 < step < 1.2 * 25e-3


# DATASHEET COMMANDS

def datasheet_section():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    assert "\n## Real-number model\n" in text, "doc/datasheet.md has no section 'Real-number model'"
    return text.split("\n## Real-number model\n", 1)[1].split("\n## ", 1)[0]


def datasheet_commands():
    """The shell lines of the model section, split into settings and each simulator's lines."""
    blocks = re.findall(r"^```sh\n(.*?)^```", datasheet_section(), re.M | re.S)
    assert len(blocks) == 1, "the model section must hold one sh block"
    groups = {"settings": [], "icarus": [], "verilator": []}
    for line in filter(str.strip, blocks[0].splitlines()):
        if re.match(r"[A-Z_]+=", line):
            groups["settings"].append(line)
        elif line.startswith(("iverilog ", "vvp ")):
            groups["icarus"].append(line)
        elif line.startswith(("verilator ", "obj_dir/")):
            groups["verilator"].append(line)
        else:
            pytest.fail(f"unexpected line in the datasheet's commands: {line}")
    assert all(groups.values()), groups
    return groups


@pytest.fixture(scope="module")
def datasheet_runs(tmp_path_factory):
    """tests/cases/siklo_tb.sv built and run by the datasheet's own lines in both simulators."""
    groups = datasheet_commands()
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    testbench = str(ROOT / "tests" / "cases" / "siklo_tb.sv")
    logs = {}
    for simulator in ("icarus", "verilator"):
        folder = tmp_path_factory.mktemp(simulator)
        for name in ("rtl", "model"):
            (folder / name).symlink_to(ROOT / name)
        script = "\n".join(groups["settings"] + groups[simulator])
        script = script.replace("$PDK_ROOT", kit_root).replace("siklo_tb.sv", testbench)
        logs[simulator] = run(["bash", "-e", "-c", script], folder, timeout=600)
    return logs


def test_datasheet_commands_build_a_chip_testbench(datasheet_runs):
    for simulator, log in datasheet_runs.items():
        assert "%Warning" not in log and "%Error" not in log, log[-3000:]
        assert not rules(log), f"{simulator}:\n{log}"
        found = figures(log)
        assert float(found["vd"]) == pytest.approx(0.25, rel=0.02), simulator
        assert float(found["vcm"]) == pytest.approx(0.99, abs=0.02), simulator
        assert found["ready_after_en"] == "0", simulator


def test_start_from_power_on_reset_is_alike(datasheet_runs):
    first, second = (figures(log) for log in datasheet_runs.values())
    for found in (first, second):
        assert found["ready_before_en"] == "0"
        assert found["clamp_in_bias"] == "1"
        assert found["ready_in_bias"] == "0"
        assert found["ready_in_settle"] == "0"
        assert 3400.0 <= float(found["ready_ns"]) - 3000.0 <= 4000.0
    assert first == second


def test_port_table_matches_the_model():
    header = (ROOT / "model" / "siklo.sv").read_text().split(");", 1)[0]
    ports = {name: (direction, " ".join(kind.split()))
             for direction, kind, name in re.findall(r"^\s*(input|output)\s+(real|logic(?:\s*\[\d+:\d+\])?)\s+(\w+)",
                                                     header, re.M)}
    table = {}
    for row in re.findall(r"^\| ([a-z_, ]+) \| [^|]+ \| (input|output) \| ([^|]+?) \|", datasheet_section(), re.M):
        for name in row[0].split(", "):
            table[name] = (row[1], " ".join(row[2].split()))
    assert ports and table == ports


# OPERATING RULES

RULE_ENTRIES = "vout_max 1.65\nvout_min 0.12\nv1_max 1.65\nv1_min 0.12\nidd_off 1e-8\nidd_bias 1.5e-3\nidd_active 1.8e-3\nt_bias_delay 2.5e-7\n"
RULE_SOURCES = MODEL + [ROOT / "tests" / "cases" / "siklo_rules.sv"]

# The rules that each case breaks, with the count of messages.
TWO_STATE_CASES = {
    "good": {},
    "iref_open": {"IREF_RANGE": 1},
    "iref_low": {"IREF_RANGE": 1},
    "iref_high": {"IREF_RANGE": 1},
    "iref_late": {"IREF_RANGE": 1},
    "iref_unsettled": {"IREF_SETTLED": 1},
    "trim_change": {"TRIM_STATIC": 1},
    "clk_stop": {"CLK_PERIOD": 1},
    "clk_slow": {"CLK_PERIOD": 1},
    "supply_low": {"POWER_ON": 2, "SUPPLY_RANGE": 1},
    "supply_high": {"SUPPLY_RANGE": 1},
    "power_on": {"POWER_ON": 1},
    "dac_common_mode": {"DAC_COMMON_MODE": 1},
    "overload": {"DAC_COMMON_MODE": 1},
    "hold": {},
}
UNKNOWN_CASES = {
    "trim_unknown": {"TRIM_KNOWN": 1},
    "en_unknown": {"EN_KNOWN": 1, "POWER_ON": 1},
    "rst_unknown": {"RST_N_KNOWN": 1},
    "clk_unknown": {"CLK_KNOWN": 1, "CLK_PERIOD": 1},
    "no_reset": {"POWER_ON": 1},
}


@pytest.fixture(scope="module")
def rule_parameters(tmp_path_factory):
    path = tmp_path_factory.mktemp("rule_parameters") / "rules.txt"
    # The typical point alone, so that the entries below apply wherever the testbench runs.
    nominal = re.split(r"(?m)^point .*\n", (ROOT / "model" / "parameters" / "tt.txt").read_text())
    path.write_text((nominal[1] if len(nominal) > 1 else nominal[0]) + RULE_ENTRIES)
    return path


@pytest.fixture(scope="module")
def rule_runs(tmp_path_factory, rule_parameters):
    """Runs one case of tests/cases/siklo_rules.sv in a simulator, each built once."""
    parameters = [("PARAMETERS", f'"{rule_parameters}"')]
    icarus_folder = tmp_path_factory.mktemp("rules_icarus")
    icarus(icarus_folder, "siklo_rules", RULE_SOURCES, parameters, ["+case=good"])
    verilator_folder = tmp_path_factory.mktemp("rules_verilator")
    binary = verilator(verilator_folder, "siklo_rules", RULE_SOURCES, parameters)
    commands = {"icarus": (["vvp", "-n", "run.vvp"], icarus_folder), "verilator": ([str(binary)], verilator_folder)}
    logs = {}

    def case_log(simulator, case):
        if (simulator, case) not in logs:
            command, folder = commands[simulator]
            logs[simulator, case] = run(command + [f"+case={case}"], folder)
        return logs[simulator, case]
    return case_log


RULE_RUNS = ([(case, "icarus") for case in {**TWO_STATE_CASES, **UNKNOWN_CASES}] +
             [(case, "verilator") for case in TWO_STATE_CASES])


@pytest.mark.parametrize("case, simulator", RULE_RUNS)
def test_broken_rule_is_named(rule_runs, case, simulator):
    log = rule_runs(simulator, case)
    assert rules(log) == Counter({**TWO_STATE_CASES, **UNKNOWN_CASES}[case]), log
    found = figures(log)
    assert found["case"] == case
    nominal = 0.2496
    if case in ("iref_open", "iref_low", "supply_low"):
        assert found["ready"] == "1" and abs(float(found["vcm_ready"])) < 0.01  # bias off
    elif case == "clk_stop":
        assert found["ready"] == "0"
    elif case == "trim_unknown":
        assert math.isnan(float(found["vd_end"]))
    elif case in ("en_unknown", "no_reset"):
        assert found["ready"] == "x" and math.isnan(float(found["vd_ready"]))
    elif case in ("good", "iref_high", "iref_late", "iref_unsettled", "supply_high", "dac_common_mode"):
        assert found["ready"] == "1" and float(found["vd_ready"]) == pytest.approx(nominal, rel=0.01)


def test_sequencer_warning_only_on_a_bad_start(rule_runs):
    assert "sequencer unknown" not in rule_runs("icarus", "good")
    assert re.search(r"siklo: POWER_ON: EN rose at 1\.500 us with the sequencer unknown", rule_runs("icarus", "en_unknown"))
    assert re.search(r"siklo: POWER_ON: CLK rose at 0\.031 us with EN high and the sequencer unknown",
                     rule_runs("icarus", "no_reset"))


def test_rule_runs_alike(rule_runs):
    for case in TWO_STATE_CASES:
        first, second = (rule_runs(simulator, case) for simulator in ("icarus", "verilator"))
        assert figures(first) == figures(second), case
        messages = [re.findall(r"siklo: .*", log) for log in (first, second)]
        assert messages[0] == messages[1], case


# OUTPUT STAGE, SUPPLY CURRENT AND BIAS

def test_overload_clips_and_recovers(rule_runs):
    for simulator in ("icarus", "verilator"):
        found = {name: float(value) for name, value in figures(rule_runs(simulator, "overload")).items()
                 if name not in ("case", "ready")}
        assert 1.2 < found["outp_high"] <= 1.65 + 1e-9  # 1 mA unclipped would reach 3.4 V
        assert 0.12 - 1e-9 <= found["outn_low"] < 0.8
        assert 0.0 < found["recovered_ns"] < 3000.0
        assert found["vd_end"] == pytest.approx(found["vd_ready"], rel=1e-4)


def test_supply_current_by_state(rule_runs):
    found = figures(rule_runs("icarus", "good"))
    assert float(found["idd_off_ua"]) == pytest.approx(0.01)
    assert float(found["idd_bias_ua"]) == pytest.approx(1500.0)
    assert float(found["idd_active_ua"]) == pytest.approx(1800.0)
    assert abs(float(figures(rule_runs("icarus", "iref_open"))["idd_active_ua"]) - 0.01) < 1e-9


def test_bias_waits_then_lags(rule_runs, rule_parameters):
    values = dict(line.split() for line in rule_parameters.read_text().splitlines()
                  if re.match(r"(vcm|tau_bias) ", line))
    vcm, tau = float(values["vcm"]), float(values["tau_bias"]) * 1e9
    found = figures(rule_runs("icarus", "good"))
    def expected(time):
        return 0.0 if time < 250 else vcm * (1 - math.exp(-(time - 250) / tau))

    # A sample may fall one 0.5 ns model step after the bias edge, which a fast lag shows.
    for time in range(50, 401, 50):
        low, high = expected(time), expected(time + 0.5)
        assert low - 0.004 <= float(found[f"vcm_{time}ns"]) <= high + 0.004, time


def test_powered_down_network_holds_no_state(rule_runs):
    found = figures(rule_runs("icarus", "hold"))
    assert float(found["held"]) == 0.0
    assert float(found["vd_end"]) == pytest.approx(float(found["vd_ready"]), rel=1e-4)


# INTERPOLATION

def five_points():
    points, point = [], None
    for line in (ROOT / "tests" / "cases" / "five_points.txt").read_text().splitlines():
        words = line.split()
        if words[0] == "point":
            point = {"at": (float(words[1]), float(words[2]))}
            points.append(point)
        elif words[0] in ("gfb", "g1"):
            point[words[0]] = float(words[1])
    return points


def blend(parts):
    return {name: sum(share * point[name] for share, point in parts) for name in ("gfb", "g1")}


def interpolation_cases():
    center, cold_low, cold_high, hot_low, hot_high = five_points()
    cases = [(point["at"], point, ()) for point in (center, cold_low, cold_high, hot_low, hot_high)]
    # Halfway from 27 C to 85 C at 1.8 V, and halfway from 1.8 V to 1.62 V at 27 C
    cases.append(((56.0, 1.8), blend([(0.5, center), (0.25, hot_low), (0.25, hot_high)]), ()))
    cases.append(((27.0, 1.71), blend([(0.5, center), (0.5 * 58 / 125, cold_low), (0.5 * 67 / 125, hot_low)]), ()))
    cases.append(((100.0, 2.0), hot_high, ("TEMPERATURE", "SUPPLY_RANGE")))
    return cases


@pytest.mark.parametrize("at, expected, messages", interpolation_cases())
def test_interpolation_between_points(tmp_path, at, expected, messages):
    parameters = [("PARAMETERS", f'"{ROOT / "tests" / "cases" / "five_points.txt"}"'),
                  ("TEMPERATURE", at[0]), ("SUPPLY", at[1])]
    log = icarus(tmp_path, "siklo_point", MODEL + [ROOT / "tests" / "cases" / "siklo_point.sv"], parameters)
    assert set(rules(log)) == set(messages), log
    found = figures(log)
    assert found["ready"] == "1"
    for name in ("gfb", "g1"):
        assert float(found[name]) == pytest.approx(expected[name], rel=1e-12), name
    assert float(found["vd"]) == pytest.approx(5e-6 / expected["gfb"], rel=0.01)
