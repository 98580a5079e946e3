import math
import os
import shutil
import subprocess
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


def run(command, folder, timeout=300):
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, " ".join(command) + "\n" + (result.stdout + result.stderr)[-3000:]


def icarus(folder, top, sources, parameters=()):
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", "run.vvp"]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    run(command + [str(path) for path in sources], folder, timeout=120)
    run(["vvp", "-n", "run.vvp"], folder)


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
    icarus(icarus_folder, "model_response", sources, parameters)

    verilator_folder = tmp_path / "verilator"
    verilator_folder.mkdir()
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-DFUNCTIONAL", "-DUNIT_DELAY=",
               "--top-module", "model_response", "-o", "model_response"]
    command += [f"-G{name}={value}" for name, value in parameters]
    run(command + [str(path) for path in sources], verilator_folder, timeout=600)
    run([str(verilator_folder / "obj_dir" / "model_response")], verilator_folder)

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
