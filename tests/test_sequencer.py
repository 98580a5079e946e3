import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "seq" / "sequencer_cosim.so"
NETLIST = ROOT / "build" / "seq" / "sequencer_gl.spice"

VDD = 1.8
PERIOD = 62.5e-9
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def expand(path):
    """Deck text with $ROOT replaced and the project's own includes inlined."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.extend(expand(ROOT / words[1][len("$ROOT/"):]).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def simulate(deck, waveform, folder, required):
    for path, target in required:
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} is missing, run 'make {target}' first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck.name).write_text(expand(deck))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}\n{log[-3000:]}"
    for marker in ("failed to load", "Cannot open", "mismatched", "Error", "error:"):
        assert marker not in log, f"ngspice reported {marker!r}\n{log[-3000:]}"

    path = folder / waveform
    assert path.is_file(), f"ngspice wrote no {waveform}\n{log[-3000:]}"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    assert data.ndim == 2 and data.shape[1] == len(names), f"garbled {waveform}"
    print(f"{deck.name}: {len(data)} points in {seconds:.1f} s")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time_axis, values, rising):
    """Times at which a signal crosses VDD/2 in one direction, interpolated."""
    above = values > VDD / 2
    indices = np.nonzero(above[1:] != above[:-1])[0]
    indices = [index for index in indices if above[index + 1] == rising]
    return [time_axis[index] + (VDD / 2 - values[index]) * (time_axis[index + 1] - time_axis[index])
            / (values[index + 1] - values[index]) for index in indices]


def one_edge(waves, name, rising):
    edges = crossings(waves["time"], waves[name], rising)
    assert len(edges) == 1, f"{name} has {len(edges)} {'rising' if rising else 'falling'} edges"
    return edges[0]


def levels(waves, start, stop):
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    assert window.any(), f"no samples between {start} and {stop} s"
    return {name: (waves[name][window].min(), waves[name][window].max())
            for name in ("v(bias_on)", "v(clamp)", "v(ready)")}


def assert_off(waves, start, stop):
    found = levels(waves, start, stop)
    assert found["v(bias_on)"][1] < 0.1 * VDD, f"BIAS_ON not low from {start} to {stop} s"
    assert found["v(clamp)"][0] > 0.9 * VDD, f"CLAMP not high from {start} to {stop} s"
    assert found["v(ready)"][1] < 0.1 * VDD, f"READY not low from {start} to {stop} s"


# D_COSIM

def test_cosim_wake_up_and_power_down(tmp_path):
    waves = simulate(CASES / "sequencer_cosim.sp", "sequencer_cosim.txt", tmp_path,
                     [(LIBRARY, "seq")])

    enable_rise = one_edge(waves, "v(en)", True)
    enable_fall = one_edge(waves, "v(en)", False)
    clock_stop = crossings(waves["time"], waves["v(clk)"], False)[-1]
    assert clock_stop < enable_fall - 2 * PERIOD, "the clock still runs when EN falls"

    # Wake-up
    cycles = {
        "bias_on_rise": (one_edge(waves, "v(bias_on)", True) - enable_rise) / PERIOD,
        "clamp_fall": (one_edge(waves, "v(clamp)", False) - enable_rise) / PERIOD,
        "ready_rise": (one_edge(waves, "v(ready)", True) - enable_rise) / PERIOD,
    }
    for name, value in cycles.items():
        print(f"{name} = {value:.2f} cycles ({value * PERIOD * 1e6:.3f} us) after EN")
    assert abs(cycles["bias_on_rise"] - 2) <= 1
    assert abs(cycles["clamp_fall"] - 18) <= 1
    assert abs(cycles["ready_rise"] - 58) <= 1

    # Power-down with the clock stopped
    delays = {
        "bias_on_fall": one_edge(waves, "v(bias_on)", False) - enable_fall,
        "clamp_rise": crossings(waves["time"], waves["v(clamp)"], True)[-1] - enable_fall,
        "ready_fall": one_edge(waves, "v(ready)", False) - enable_fall,
    }
    for name, value in delays.items():
        print(f"{name} = {value * 1e9:.2f} ns after EN falls")
    for name, value in delays.items():
        assert 0 < value < 5e-9, f"{name} is {value * 1e9:.2f} ns after EN falls"
    assert_off(waves, enable_fall + 5e-9, waves["time"][-1])

    # OFF before EN
    # d_cosim holds its outputs low in the operating point, so CLAMP closes in the first step.
    clamp_start = crossings(waves["time"], waves["v(clamp)"], True)[0]
    print(f"clamp_start = {clamp_start * 1e9:.2f} ns")
    assert clamp_start < 5e-9
    assert_off(waves, 10e-9, enable_rise)


# GATE LEVEL

def test_gate_level_power_up_and_bias(tmp_path):
    waves = simulate(CASES / "sequencer_gl.sp", "sequencer_gl.txt", tmp_path,
                     [(NETLIST, "gl")])

    enable_rise = one_edge(waves, "v(en)", True)
    bias_on = (one_edge(waves, "v(bias_on)", True) - enable_rise) / PERIOD
    print(f"gate level: bias_on_rise = {bias_on:.2f} cycles after EN")

    # Reset state once VDD is up, then BIAS
    assert_off(waves, 250e-9, enable_rise)
    assert abs(bias_on - 2) <= 1
    found = levels(waves, enable_rise, waves["time"][-1])
    assert found["v(clamp)"][0] > 0.9 * VDD, "CLAMP left its high level before BIAS ended"
    assert found["v(ready)"][1] < 0.1 * VDD, "READY rose during BIAS"
