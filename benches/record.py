"""Runs outside CI: the corner crossings, the Monte Carlo, supply rejection, integration and model speed records, and the model's parameter files."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("signoff/siklo.toml")
LIMITS = Path("signoff/siklo.limits.toml")
CROSSED = Path("build/crossings/siklo_crossings.toml")
NETLIST = ("The netlist is the sign-off configuration's: the drawn stage1, stage2 and bias as their extractions, "
           "with the sequencer's kit cells as schematics.")

# CROSSINGS
# Transistors against supply and temperature with their own passives, then passives against transistors.
CROSSINGS = [
    ("ss_cold_1v98", "ss", 1.98, -40, "high"),
    ("ss_hot_1v62", "ss", 1.62, 85, "high"),
    ("ff_cold_1v62", "ff", 1.62, -40, "low"),
    ("ff_hot_1v62", "ff", 1.62, 85, "low"),
    ("ss_low_passives", "ss", 1.62, -40, "low"),
    ("ff_high_passives", "ff", 1.98, 85, "high"),
]
CROSSING_BENCHES = ["burst", "trim", "tone", "noise", "wakeup", "idle", "headroom", "loops",
                    "startup", "clampres"]

# MONTE CARLO
MONTE_CARLO = [
    (["offset", "--samples", "300", "--corner", "tt"], "offset, 300 samples at tt"),
    (["offset", "--samples", "300", "--corner", "slow"], "offset, 300 samples at slow"),
    (["offset", "--samples", "300", "--corner", "fast"], "offset, 300 samples at fast"),
    (["tone", "--samples", "30", "--corner", "tt"], "tone, 30 samples at tt"),
]


# INTEGRATION LIMITS
# The loads and reference currents that the datasheet allows, each swept on the sign-off benches.
INTEGRATION = [
    (["loops", "--corner", "fast", "--at", "load_r=20k,10k,8k", "--at", "load_c=2p,3p,5p,8p"],
     "loop margins at fast against the load, whose resistance is differential and capacitance a side"),
] + [([bench, "--corner", "tt,slow,fast", "--at", "iref=9u,11u"], f"{bench} at every corner with 9 and 11 uA into IREF")
       for bench in ("burst", "loops", "tone")]


def blocks(text):
    """Splits TOML text into its top part and its table blocks, each with its header line."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return parts[0], parts[1:]


def crossing_config():
    """The sign-off configuration with the crossing corners in place of the locked ones."""
    _, limit_blocks = blocks(LIMITS.read_text())
    _, config_blocks = blocks(CONFIG.read_text())
    benches = set(re.findall(r'(?m)^name = "(\w+)"', "".join(b for b in config_blocks if b.startswith("[[bench]]"))))
    lines = ['name = "siklo_crossings"', 'kind = "models"', 'kit = "sky130"', ""]
    for block in limit_blocks:
        if block.startswith("[models]"):
            lines.append(block)
        elif block.startswith("[[spec]]"):
            figure = re.search(r'(?m)^figure = "(\w+)\.', block).group(1)
            if figure in benches and "corners = " not in block:
                lines.append(block)
    for name, process, vdd, temp, passives in CROSSINGS:
        lines.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                     f'res = "{passives}"\ncap = "{passives}"\n\n')
    for block in config_blocks:
        if not block.startswith("[[fault]]"):
            lines.append(block.replace("# PLANTED FAULTS\n", ""))
    CROSSED.parent.mkdir(parents=True, exist_ok=True)
    CROSSED.write_text("\n".join(lines))
    return CROSSED


def simulate(config, name, arguments):
    command = ["signoff", "sim", str(config), *arguments, "-j", "4"]
    result = subprocess.run(command, capture_output=True, text=True)
    table = Path("build/signoff") / f"{name}.sim.{arguments[0]}" / "spec" / "table.md"
    rows = table.read_text().strip() if table.exists() else "No table was written."
    return " ".join(command), result.returncode, result.stdout + result.stderr, rows


def record(title, intro, runs, out):
    text = [f"# {title}", "", intro, ""]
    for command, code, output, rows in runs:
        text += [f"## `{command}`", "", f"Exit status {code}.", "", "```", output.strip(), "```", "", rows, ""]
    out.write_text("\n".join(text))
    print(f"record: {out}")


# MODEL SPEED
SPEED = Path("build/speed")
BURST_US = 100


def timed(command, folder, log):
    start = time.monotonic()
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise SystemExit(f"record: {' '.join(command)} failed, see {folder / log}")
    return seconds, (folder / log).read_text()


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if not found:
        raise SystemExit(f"record: no {name} was printed")
    return float(found[-1])


def speed():
    """The same burst on the model in Icarus and on the transistors in ngspice, at tt."""
    setup = ["signoff", "sim", str(CONFIG), "model", "burst", "--corner", "tt", "--out", str(SPEED)]
    if subprocess.run(setup).returncode != 0:
        raise SystemExit("record: the tt runs of model and burst failed")
    model_folder = SPEED / "spec" / "model" / "tt"
    burst_folder = SPEED / "spec" / "burst" / "tt"

    # TRANSISTORS
    deck = (burst_folder / "run.sp").read_text()
    if not re.search(r"^tran 2n 18u 0 5n$", deck, re.M):
        raise SystemExit("record: the burst deck has no 'tran 2n 18u 0 5n' line")
    (burst_folder / "long.sp").write_text(re.sub(r"^tran 2n 18u 0 5n$", f"tran 2n {BURST_US}u 0 5n",
                                                 deck, flags=re.M))
    spice_seconds, spice_log = timed(["ngspice", "-b", "long.sp"], burst_folder, "long.log")

    # MODEL
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", "rtl/sequencer.sv", "model/rational.sv",
               "model/siklo.sv", "benches/model_burst.sv"]
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_burst",
                       '-Pmodel_burst.PARAMETERS="siklo_params.txt"', f"-Pmodel_burst.STOP={BURST_US}000.0",
                       "-o", "burst.vvp"] + [str(Path(source).resolve()) for source in sources]
    icarus_build, _ = timed(compile_command, model_folder, "burst_icarus_build.log")
    icarus_seconds, icarus_log = timed(["vvp", "-n", "burst.vvp"], model_folder, "burst_icarus.log")
    build_command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-DFUNCTIONAL",
                     "-DUNIT_DELAY=", "--top-module", "model_burst", '-GPARAMETERS="siklo_params.txt"',
                     f"-GSTOP={BURST_US}000.0", "-o", "model_burst"] + [str(Path(s).resolve()) for s in sources]
    verilator_build, _ = timed(build_command, model_folder, "burst_verilator_build.log")
    verilator_seconds, verilator_log = timed(["obj_dir/model_burst"], model_folder, "burst_verilator.log")

    rows = [("ngspice, transistors (extracted stage1, stage2 and bias)", spice_seconds, None, spice_log),
            ("Icarus, real-number model with tt parameters", icarus_seconds, icarus_build, icarus_log),
            ("Verilator, real-number model with tt parameters", verilator_seconds, verilator_build, verilator_log)]
    text = ["# Model speed", "",
            f"The burst bench's stimulus (half-scale DC until READY, then a full-scale 200 kHz tone at 16 MS/s) "
            f"was run for {BURST_US} us at tt on the transistors in ngspice, and on the model in Icarus and in "
            "Verilator with the parameters that the model bench measured at tt, by `make model-speed` "
            "(python3 benches/record.py speed). The times are wall-clock seconds on one core of this machine. "
            "The model's run time excludes its build, which is given beside it.", "",
            "| Simulator | Run (s) | Build (s) | Ratio to ngspice | ready_us | vout_vppd |", "|---|---|---|---|---|---|"]
    for name, seconds, build, log in rows:
        built = "" if build is None else f"{build:.1f}"
        text.append(f"| {name} | {seconds:.2f} | {built} | {spice_seconds / seconds:.1f} | "
                    f"{figure(log, 'ready_us'):.4f} | {figure(log, 'vout_vppd'):.4f} |")
    text.append("")
    Path("doc/model_speed.md").write_text("\n".join(text))
    print("record: doc/model_speed.md")


# MODEL PARAMETERS
# The model interpolates between five points of each process corner, the typical point first.
PARAMETERS = Path("build/model_parameters")
POINTS = [(27, 1.8), (-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]
POINT_SWEEPS = {"nominal": ["--at", "temp=27", "--at", "vdd=1.8"],
                "edges": ["--at", "temp=-40,85", "--at", "vdd=1.62,1.98"]}


def run_point(folder):
    """(corner, temp, vdd) of a run folder named CORNER_temp_T_vdd_V, checked against its header."""
    found = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)", folder.name)
    if not found:
        raise SystemExit(f"record: unexpected run folder {folder}")
    corner, temp, vdd = found.group(1), float(found.group(2)), float(found.group(3))
    header = (folder / "header.spice").read_text()
    temps = re.findall(r"^\.temp\s+(\S+)", header, re.M)
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not temps or not vdds or float(temps[-1]) != temp or float(vdds[-1]) != vdd:
        raise SystemExit(f"record: {folder / 'header.spice'} is not at {temp} C and {vdd} V")
    return corner, temp, vdd


def parameters(corners):
    """The model bench at five points of each corner, written as model/parameters/CORNER.txt."""
    found = {}
    commands = []
    for name, sweep in POINT_SWEEPS.items():
        out = PARAMETERS / name
        command = ["signoff", "sim", str(CONFIG), "model", "--corner", ",".join(corners), *sweep,
                   "-j", "2", "--out", str(out)]
        commands.append(" ".join(command))
        start = time.monotonic()
        if subprocess.run(command).returncode != 0:
            raise SystemExit(f"record: {' '.join(command)} failed")
        print(f"record: {name} points in {time.monotonic() - start:.0f} s")
        for folder in sorted((out / "spec" / "model").iterdir()):
            source = folder / "siklo_params.txt"
            if not source.is_file():
                raise SystemExit(f"record: no {source}")
            found[run_point(folder)] = source

    target = Path("model/parameters")
    target.mkdir(exist_ok=True)
    for corner in corners:
        text = [f"# Generated by `python3 {' '.join(sys.argv)}` (`make model-parameters` runs every corner), "
                f"which ran {' and '.join(commands)}. The model bench measured each point's values at the "
                f"{corner} corner on the extracted stage1, stage2 and bias block."]
        for temp, vdd in POINTS:
            source = found.get((corner, float(temp), float(vdd)))
            if source is None:
                raise SystemExit(f"record: no run of the model bench at {corner}, {temp} C and {vdd} V")
            text += [f"point {temp} {vdd}", source.read_text().rstrip("\n")]
        (target / f"{corner}.txt").write_text("\n".join(text) + "\n")
        print(f"record: {target / corner}.txt")


# SUPPLY REJECTION
PSRR_SAMPLES = 10
PSRR_FIGURES = [("psrr_100k_db", "Differential rejection, 100 kHz (dB)"),
                ("psrr_16meg_db", "Differential rejection, 16 MHz (dB)"),
                ("vcm_gain", "Output CM gain from VDD, 100 kHz"),
                ("vcm_gain_16meg", "Output CM gain from VDD, 16 MHz")]


def psrr():
    """The supply rejection deck on mismatch samples at tt, one table row a sample."""
    out = Path("build/psrr")
    command = ["signoff", "sim", str(CONFIG), "psrr", "--corner", "tt", "--samples", str(PSRR_SAMPLES),
               "-j", "2", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    if result.returncode != 0:
        raise SystemExit(f"record: {' '.join(command)} failed")
    folders = sorted((out / "spec" / "psrr").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) != PSRR_SAMPLES:
        raise SystemExit(f"record: {len(folders)} of {PSRR_SAMPLES} psrr samples in {out}")
    samples = [[figure((folder / "run.log").read_text(), name) for name, _ in PSRR_FIGURES] for folder in folders]

    text = ["# Supply rejection", "",
            f"The psrr deck (benches/psrr.sp) puts a small-signal ripple on VDD with the filter in its burst "
            "state (bias on, clamp open, DAC at its 50 uA common mode, trim code 3), which also reaches "
            "BIAS_ON and the high trim bits. The differential rejection comes from mismatch alone, so it was "
            f"run on {PSRR_SAMPLES} mismatch samples with fixed seeds at tt by `make psrr` "
            f"(python3 benches/record.py psrr, which runs `{' '.join(command)}`). The netlist is the sign-off "
            "configuration's, with the drawn stage1, stage2 and bias as their extractions.", "",
            "| Sample | " + " | ".join(label for _, label in PSRR_FIGURES) + " |",
            "|---" * (len(PSRR_FIGURES) + 1) + "|"]
    for folder, values in zip(folders, samples):
        text.append(f"| {folder.name.rsplit('_', 1)[1]} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    for label, pick in (("Least", min), ("Greatest", max)):
        text.append(f"| {label} | " + " | ".join(f"{pick(column):.4g}" for column in zip(*samples)) + " |")
    text.append("")
    Path("doc/psrr.md").write_text("\n".join(text))
    print("record: doc/psrr.md")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "montecarlo", "speed", "parameters", "psrr", "integration"])
    parser.add_argument("--corners", default="tt,slow,fast", help="corners of the parameter files")
    options = parser.parse_args()
    if options.kind == "integration":
        runs = [simulate(CONFIG, "siklo", arguments) for arguments, _ in INTEGRATION]
        intro = ("Sweeps of the sign-off benches beyond their own conditions, by `make integration` "
                 "(python3 benches/record.py integration): " + "; ".join(about for _, about in INTEGRATION)
                 + ". The loads go one step past the datasheet's limit of 5 pF a side, where the common-mode loop of "
                 "OA2 is expected to miss. The function_typical row is the typical corner's, so at slow and fast "
                 "it prints as missed where the amplitude follows RFB. " + NETLIST)
        record("Integration limits", intro, runs, Path("doc/integration.md"))
    elif options.kind == "parameters":
        parameters(options.corners.split(","))
    elif options.kind == "speed":
        speed()
    elif options.kind == "psrr":
        psrr()
    elif options.kind == "crossings":
        config = crossing_config()
        runs = [simulate(config, "siklo_crossings", [bench]) for bench in CROSSING_BENCHES]
        corners = ", ".join(f"{n} ({p}, {v} V, {t} C, passives {r})" for n, p, v, t, r in CROSSINGS)
        intro = (f"Each bench of the sign-off configuration was run once at the crossings {corners}, by "
                 f"`make crossings` (python3 benches/record.py crossings), which writes {CROSSED} from "
                 "signoff/siklo.toml and the limits with these corners in place of the locked ones. "
                 "Rows restricted to the typical corner are left out. A miss is printed as it came. "
                 + NETLIST)
        record("Corner crossings", intro, runs, Path("doc/crossings.md"))
    else:
        runs = [simulate(CONFIG, "siklo", arguments) for arguments, _ in MONTE_CARLO]
        intro = ("Mismatch runs with fixed seeds, by `make montecarlo` (python3 benches/record.py montecarlo): "
                 + "; ".join(about for _, about in MONTE_CARLO) + ". " + NETLIST)
        record("Monte Carlo", intro, runs, Path("doc/montecarlo.md"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
