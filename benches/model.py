import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402
from measure import f3db, pick, vectfit  # noqa: E402
from measure.response import StepResponse  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402

CODES = range(8)
NODES = ["x", "v1", "b", "o"]
HOLDS = {"x": ("inp", "inn"), "v1": ("v1p", "v1n"), "b": ("bp", "bn"), "o": ("outp", "outn")}
FIT_ORDERS = (4, 5, 6, 8)
FIT_TOLERANCE = 5e-4
FIT_BAND = (1e3, 300e6)
STEP_SECONDS = 0.5e-9
STEP_AMPS = 5e-6

TRIM_SOURCES = """
VT0 t0 0 {vdd*(code - 2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
"""

# The core with both amplifiers' loops broken at their output ports. Every injection source is
# idle until its own run.
OPERATING = """
VDD vdd 0 {vdd}
XREF iref 0 reference
IDACP inp 0 dc 50u ac 0
IDACN inn 0 dc 50u ac 0
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 0
XBIAS vdd 0 iref bias_on vcm ib_oa1 ib_cm1 ib_oa2 ib_cm2 bias
XS1 vdd 0 inp inn v1p v1n oa1p oa1n outp outn vcm ib_oa1 ib_cm1 clamp t0 t1 t2 stage1
XS2 vdd 0 v1p v1n outp outn oa2p oa2n vcm ib_oa2 ib_cm2 clamp t0 t1 t2 stage2
VB1P oa1p v1p dc 0 ac 0
VB1N oa1n v1n dc 0 ac 0
IJ1P 0 v1p dc 0 ac 0
IJ1N 0 v1n dc 0 ac 0
VB2P oa2p outp dc 0 ac 0
VB2N oa2n outn dc 0 ac 0
IJ2P 0 outp dc 0 ac 0
IJ2N 0 outn dc 0 ac 0
XLOAD outp outn 0 load
"""

# Each amplifier's input and output, and the break source that carries its output current.
AMPLIFIERS = {
    "first": ("v(inp)", "v(inn)", "v(oa1p)", "v(oa1n)", "1"),
    "second": ("v(xs2.bp)", "v(xs2.bn)", "v(oa2p)", "v(oa2n)", "2"),
}


def netlist_cells():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def header():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def fixture(root):
    return (root / "benches" / "include" / "fixture.spice").read_text()


def complex_columns(path, names):
    record = read(str(path))
    frequency = None
    columns = {}
    for name in names:
        frequency, columns[name] = record.complex(name)
    return np.asarray(frequency), {name: np.asarray(value) for name, value in columns.items()}


# OPERATING CORE: CLOSED RESPONSE AND AMPLIFIERS IN PLACE

def operating_runs(root, work, code):
    lines = ["SIKLO model operating core", header(), netlist_cells(), fixture(root),
             f".param code={code}", TRIM_SOURCES, OPERATING, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "op",
             "print v(inp) v(inn) v(v1p) v(v1n) v(xs2.bp) v(xs2.bn) v(outp) v(outn)",
             "alter idacp acmag = 0.5", "alter idacn acmag = 0.5", "alter idacn acphase = 180",
             "ac dec 40 1k 100meg", "let response = v(outp) - v(outn)", "wrdata closed.txt response",
             "ac lin 3 16meg 48meg", "let response = v(outp) - v(outn)", "wrdata images.txt response",
             "alter idacp acmag = 0", "alter idacn acmag = 0"]

    # Two AC runs for each amplifier give vout = h21*vin - z*iout twice at every frequency.
    for name, (inp, inn, outp, outn, index) in AMPLIFIERS.items():
        for kind, source in (("voltage", f"vb{index}"), ("current", f"ij{index}")):
            lines += [f"alter {source}p acmag = 0.5", f"alter {source}n acmag = 0.5",
                      f"alter {source}n acphase = 180", "ac dec 20 100 3g",
                      f"let vin = ({inp} - {inn}) / 2", f"let vout = ({outp} - {outn}) / 2",
                      f"let iout = (vb{index}p#branch - vb{index}n#branch) / 2",
                      f"wrdata {name}_{kind}.txt vin vout iout",
                      f"alter {source}p acmag = 0", f"alter {source}n acmag = 0"]
    lines += ["quit", ".endc", ".end"]
    log = trim.simulate(work, "operating", lines, program="model")

    levels = {}
    for node in ("inp", "inn", "v1p", "v1n", "xs2.bp", "xs2.bn", "outp", "outn"):
        found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SystemExit(f"model: no operating point of {node} in {work / 'operating.log'}")
        levels[node] = float(found.group(1))
    return levels


def amplifier(work, name):
    """h21 and z of one amplifier from its voltage and current injection runs."""
    frequency, voltage = complex_columns(work / f"{name}_voltage.txt", ["vin", "vout", "iout"])
    _, current = complex_columns(work / f"{name}_current.txt", ["vin", "vout", "iout"])
    determinant = -voltage["vin"] * current["iout"] + current["vin"] * voltage["iout"]
    h21 = (-voltage["vout"] * current["iout"] + current["vout"] * voltage["iout"]) / determinant
    z = (voltage["vin"] * current["vout"] - current["vin"] * voltage["vout"]) / determinant
    return frequency, h21, z


# POWERED-DOWN CORE: THE NETWORK

def open_stage2(cells):
    """The netlist with stage2's OA2 input nodes brought out as ports."""
    found = re.search(r"^\.subckt stage2 [^\n]*$(.*?)^\.ends", cells, re.M | re.S | re.I)
    body = found.group(1) if found else ""

    # OA2's inputs: the schematic's XOA line, or in an extraction the gates of its native pair
    schematic = re.search(r"^XOA\s+\S+\s+\S+\s+BP\s+BN\s", body, re.M | re.I)
    extracted = all(re.search(rf"^X\w+\s+\S+\s+{net}\s+\S+\s+VSS\s+sky130_fd_pr__nfet_03v3_nvt\s", body, re.M | re.I)
                    for net in ("BP", "BN"))
    if not (schematic or extracted):
        raise SystemExit("model: stage2 in the netlist does not have OA2's inputs at BP and BN")
    return cells[:found.start(1)] + " BP BN" + cells[found.start(1):]


def network_runs(root, work, levels):
    holds = {"x": levels["inp"], "v1": levels["v1p"], "b": levels["xs2.bp"], "o": levels["outp"]}
    lines = ["SIKLO model network", header(), open_stage2(netlist_cells()), fixture(root),
             ".param code=3", TRIM_SOURCES,
             "VDD vdd 0 {vdd}",
             "RREF iref 0 10meg",
             "VBIAS bias_on 0 0",
             "VCLAMP clamp 0 0",
             "XBIAS vdd 0 iref bias_on vcm ib_oa1 ib_cm1 ib_oa2 ib_cm2 bias",
             "XS1 vdd 0 inp inn v1p v1n oa1p oa1n outp outn vcm ib_oa1 ib_cm1 clamp t0 t1 t2 stage1",
             "XS2 vdd 0 v1p v1n outp outn oa2p oa2n vcm ib_oa2 ib_cm2 clamp t0 t1 t2 bp bn stage2",
             "* The idle amplifier outputs are kept from floating.",
             "RO1P oa1p v1p 1g", "RO1N oa1n v1n 1g", "RO2P oa2p outp 1g", "RO2N oa2n outn 1g"]
    for node, (positive, negative) in HOLDS.items():
        lines += [f"VH{positive} {positive} 0 dc {holds[node]:.6f} ac 0",
                  f"VH{negative} {negative} 0 dc {holds[node]:.6f} ac 0"]
    currents = " ".join(f"vh{net}#branch" for pair in HOLDS.values() for net in pair)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    def drives(tag):
        block = []
        for node, (positive, negative) in HOLDS.items():
            block += [f"alter vh{positive} acmag = 0.5", f"alter vh{negative} acmag = 0.5",
                      f"alter vh{negative} acphase = 180", "ac lin 3 1k 1.999meg",
                      f"wrdata {tag}_{node}.txt {currents}",
                      f"alter vh{positive} acmag = 0", f"alter vh{negative} acmag = 0"]
        return block

    for code in CODES:
        lines += [f"alterparam code = {code}", "reset"] + drives(f"code{code}")
    lines += ["alterparam code = 3", "reset", "let supply = @vdd[dc]", "alter vclamp dc = $&supply"]
    lines += drives("clamp")
    lines += ["quit", ".endc", ".end"]
    trim.simulate(work, "network", lines, program="model")


def admittance(work, tag):
    """Half-circuit nodal admittances Y[row][column] at 1 kHz and 1 MHz."""
    table = {}
    for column in NODES:
        names = [f"vh{net}#branch" for pair in HOLDS.values() for net in pair]
        frequency, values = complex_columns(work / f"{tag}_{column}.txt", names)
        if len(frequency) < 2 or not np.allclose(frequency[:2], [1e3, 1e6]):
            raise SystemExit(f"model: unexpected frequencies in {tag}_{column}.txt")
        for row, (positive, negative) in HOLDS.items():
            # A hold source's current flows into it from the node, so the network takes the negative.
            table[row, column] = values[f"vh{negative}#branch"] - values[f"vh{positive}#branch"]
    return table


def network(work):
    """Element values of the model's nodal equations, each from the matching admittance."""
    omega = 2 * math.pi * 1e6
    values = {"c1": [], "c2": [], "cx": [], "cb": []}
    for code in CODES:
        y = admittance(work, f"code{code}")
        values["c1"].append(y["x", "v1"][1].imag / omega)
        values["c2"].append(y["b", "o"][1].imag / omega)
        values["cx"].append((y["x", "x"] + y["x", "o"] - y["x", "v1"])[1].imag / omega)
        values["cb"].append((y["b", "b"] - y["b", "v1"] - y["b", "o"])[1].imag / omega)
        if code == 3:
            nominal = y
    y = nominal
    ground = {
        "x": y["x", "x"] + y["x", "o"] - y["x", "v1"],
        "v1": y["v1", "v1"] - y["v1", "x"] - y["v1", "b"],
        "b": y["b", "b"] - y["b", "v1"] - y["b", "o"],
        "o": y["o", "o"] + y["o", "x"] - y["o", "b"],
    }
    values.update({
        "gfb": -y["x", "o"][0].real,
        "gff": y["b", "v1"][0].real,
        "g1": y["b", "o"][0].real,
        "gx": ground["x"][0].real,
        "gv": ground["v1"][0].real,
        "gb": ground["b"][0].real,
        "go": ground["o"][0].real,
        "cv": ground["v1"][1].imag / omega,
        "co": ground["o"][1].imag / omega,
    })
    clamped = admittance(work, "clamp")
    values["gclamp_first"] = clamped["x", "v1"][0].real - y["x", "v1"][0].real
    values["gclamp_second"] = clamped["b", "o"][0].real - y["b", "o"][0].real
    for name in ("gfb", "gff", "g1", "gclamp_first", "gclamp_second"):
        if values[name] <= 0:
            raise SystemExit(f"model: {name} came out {values[name]:g} S")
    return values


# POWER-DOWN LEVELS, BIAS START-UP AND SUPPLY CURRENT

BIAS_ON = 2e-6
RELEASE = 8e-6
LEFT_LEVEL = 0.05  # share of the common-mode step that ends the bias delay


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SystemExit(f"model: fewer than two samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def crossing(time, values, level, after):
    """First time after AFTER at which VALUES reaches LEVEL from the side where they start."""
    index = np.flatnonzero(time >= after)
    side = np.sign(level - values[index[0]])
    reached = index[(values[index] - level) * side >= 0]
    if reached.size == 0:
        return None
    last = reached[0]
    if last == index[0]:
        return float(time[last])
    t0, t1 = time[last - 1], time[last]
    v0, v1 = values[last - 1], values[last]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def startup_run(root, work, code):
    lines = ["SIKLO model bias start-up", header(), netlist_cells(), fixture(root),
             f".param code={code}", TRIM_SOURCES,
             "VDD vdd 0 {vdd}",
             "XREF iref 0 reference",
             "IDACP inp 0 pwl(0 0 2u 0 2.001u 50u)",
             "IDACN inn 0 pwl(0 0 2u 0 2.001u 50u)",
             "XPORTP inp 0 dac_port",
             "XPORTN inn 0 dac_port",
             "VBIAS bias_on 0 pwl(0 0 2u 0 2.001u {vdd})",
             "VCLAMP clamp 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)",
             "XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core",
             trim.core_subckt(root),
             "XLOAD outp outn 0 load",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save outp outn vdd#branch",
             "tran 5n 11u", "wrdata startup.txt v(outp) v(outn) vdd#branch", "quit", ".endc", ".end"]
    trim.simulate(work, "startup", lines, program="model")
    record = read(str(work / "startup.txt"))
    time, outp = record.real("v(outp)")
    _, outn = record.real("v(outn)")
    _, branch = record.real("vdd#branch")
    time, outp, outn = np.asarray(time), np.asarray(outp), np.asarray(outn)
    supply = -np.asarray(branch)

    # POWERED DOWN
    before = (time > 1.5e-6) & (time < BIAS_ON)
    vpd_p, vpd_n = float(np.mean(outp[before])), float(np.mean(outn[before]))

    # BIAS ON WITH THE CLAMP CLOSED
    # The common mode holds its powered-down level for a while, then rises; the delay ends where
    # it has left that level by LEFT_LEVEL of its step, and tau_bias runs from there to 63 %.
    common = (outp + outn) / 2
    final = float(common[time < RELEASE][-1])
    start = (vpd_p + vpd_n) / 2
    if abs(final - start) < 0.05:
        raise SystemExit(f"model: the output common mode moved only {final - start:.3f} V at bias start")
    left = crossing(time, common, start + LEFT_LEVEL * (final - start), BIAS_ON)
    lagged = crossing(time, common, start + (1 - math.exp(-1)) * (final - start), BIAS_ON)
    if left is None or lagged is None:
        raise SystemExit("model: the output common mode never reached 63% of its step")
    delay = left - BIAS_ON

    # SUPPLY CURRENT IN EACH STATE
    currents = {"idd_off": average(time, supply, 1.5e-6, BIAS_ON),
                "idd_bias": average(time, supply, RELEASE - 1e-6, RELEASE),
                "idd_active": average(time, supply, RELEASE + 2e-6, RELEASE + 3e-6)}
    return {"vpd_p": vpd_p, "vpd_n": vpd_n, "vcm": final, "tau_bias": lagged - left,
            "t_bias_delay": delay, **currents}


# OUTPUT LEVELS PAST FULL SCALE

OVERDRIVE_AMPS = 0.5e-3


def overdrive_run(root, work, code):
    """Highest and lowest levels of the outputs and of V1 while the drive ramps far past full scale each way."""
    # OA1 runs out of swing a little past full scale and the loop folds back to a lower output,
    # so the levels are the extremes over slow ramps. A DC sweep jumps across the fold.
    half = OVERDRIVE_AMPS / 2
    ramp = f"pwl(0 0 0.5u 0 10.5u {half:.6g} 20.5u 0 30.5u {-half:.6g} 40.5u 0)"
    lines = ["SIKLO model output levels", header(), netlist_cells(), fixture(root),
             f".param code={code}", TRIM_SOURCES,
             "VDD vdd 0 {vdd}",
             "XREF iref 0 reference",
             "IDACP inp 0 dc 50u",
             "IDACN inn 0 dc 50u",
             f"IDIFF inp inn {ramp}",
             "XPORTP inp 0 dac_port",
             "XPORTN inn 0 dac_port",
             "VBIAS bias_on 0 {vdd}",
             "VCLAMP clamp 0 0",
             "XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core",
             trim.core_subckt(root),
             "XLOAD outp outn 0 load",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save outp outn xcore.v1p xcore.v1n", "tran 10n 41u",
             "wrdata overdrive.txt v(outp) v(outn) v(xcore.v1p) v(xcore.v1n)",
             "quit", ".endc", ".end"]
    trim.simulate(work, "overdrive", lines, program="model")
    record = read(str(work / "overdrive.txt"))
    time, outp = record.real("v(outp)")
    if time[-1] < 40.9e-6:
        raise SystemExit(f"model: the overdrive run stopped at {time[-1]:g} s")
    outputs = np.concatenate([outp, record.real("v(outn)")[1]])
    firsts = np.concatenate([record.real("v(xcore.v1p)")[1], record.real("v(xcore.v1n)")[1]])
    return {"vout_max": float(outputs.max()), "vout_min": float(outputs.min()),
            "v1_max": float(firsts.max()), "v1_min": float(firsts.min())}


# THE MODEL IN ICARUS

def write_parameters(path, values, fits):
    lines = []
    for name, value in values.items():
        if isinstance(value, list):
            lines += [f"{name} {code} {item:.9e}" for code, item in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9e}")
    for name, rational in fits.items():
        lines.append(f"direct {name} {rational.direct:.12e}")
        for pole, residue in zip(rational.poles, rational.residues):
            lines.append(f"pole {name} {pole.real:.12e} {pole.imag:.12e} "
                         f"{residue.real:.12e} {residue.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")


def run_model(root, work, parameters, point=None):
    """Step responses of the model at every code; POINT is (temperature, supply) or the defaults."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", root / "rtl/sequencer.sv",
               root / "model/rational.sv", root / "model/siklo.sv", root / "benches/model_response.sv"]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_response",
               f'-Pmodel_response.PARAMETERS="{parameters}"', "-o", "model.vvp"]
    if point is not None:
        command[-2:-2] = [f"-Pmodel_response.TEMPERATURE={point[0]}", f"-Pmodel_response.SUPPLY={point[1]}"]
    command += [str(source) for source in sources]
    with open(work / "icarus.log", "w") as out:
        result = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, timeout=300)
        if result.returncode == 0:
            result = subprocess.run(["vvp", "-n", "model.vvp"], cwd=work, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise SystemExit(f"model: Icarus failed, see {work / 'icarus.log'}")
    responses = {}
    for code in CODES:
        path = work / f"response_code{code}.txt"
        if not path.is_file():
            raise SystemExit(f"model: the model wrote no {path.name}")
        samples = np.loadtxt(path, skiprows=1)
        responses[code] = StepResponse(samples, STEP_SECONDS, STEP_AMPS)
    return responses


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])

    # CODE PICKED AT 27 C AND 1.8 V
    nominal = trim.run_codes(root, work, "pick", list(CODES), point=True)
    code = list(CODES)[pick.nearest([nominal[c] for c in CODES], trim.TARGET_HZ)]
    print(f"code = {code}")

    # TRANSISTORS AT THE CORNER
    levels = operating_runs(root, work, code)
    frequency, closed = complex_columns(work / "closed.txt", ["response"])
    transistor = f3db.f3db(frequency, np.abs(closed["response"]))
    image_frequency, images = complex_columns(work / "images.txt", ["response"])
    if len(image_frequency) < 2 or not np.allclose(image_frequency[:2], [16e6, 32e6]):
        raise SystemExit("model: images.txt does not start at 16 and 32 MHz")
    dc = abs(closed["response"][0])

    # AMPLIFIER FITS
    fits = {}
    worst_fit = 0.0
    for name in AMPLIFIERS:
        frequency, h21, z = amplifier(work, name)
        band = (frequency >= FIT_BAND[0] / 10) & (frequency <= 3e9)
        judged = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
        # The lowest order that holds the band keeps the model fast.
        for function, data in ((f"h21_{name}", h21), (f"z_{name}", z)):
            for order in FIT_ORDERS:
                fits[function] = vectfit.fit(frequency[band], data[band], order=order)
                fit_error = vectfit.error(fits[function], frequency[judged], data[judged])
                if fit_error < FIT_TOLERANCE:
                    break
            worst_fit = max(worst_fit, fit_error)
            print(f"poles_{function} = {order}")
    print(f"fit_error_pct = {100 * worst_fit:.4f}")

    # NETWORK AND START-UP
    network_runs(root, work, levels)
    values = network(work)
    values.update(startup_run(root, work, code))
    values.update(overdrive_run(root, work, code))
    for name in ("vout_max", "vout_min", "v1_max", "v1_min"):
        print(f"{name}_v = {values[name]:.4f}")
    for name in ("idd_off", "idd_bias", "idd_active"):
        print(f"{name}_ua = {values[name] * 1e6:.4f}")
    print(f"t_bias_delay_us = {values['t_bias_delay'] * 1e6:.4f}")
    print(f"tau_bias_us = {values['tau_bias'] * 1e6:.4f}")
    parameters = work / "siklo_params.txt"
    write_parameters(parameters, values, fits)

    # MODEL
    responses = run_model(root, work, parameters)
    for each in CODES:
        print(f"f3db_code{each}_mhz = {responses[each].f3db() / 1e6:.5f}")
    model = responses[code]
    model_hz = model.f3db()
    error = 100 * (model_hz / transistor["f3db_hz"] - 1)
    print(f"f3db_model_mhz = {model_hz / 1e6:.5f}")
    print(f"f3db_transistor_mhz = {transistor['f3db_mhz']:.5f}")
    print(f"f3db_error_signed_pct = {error:.4f}")
    print(f"f3db_error_pct = {abs(error):.4f}")
    for index, image in enumerate((16, 32)):
        print(f"image_{image}mhz_model_db = {model.attenuation_db(image * 1e6):.3f}")
        print(f"image_{image}mhz_transistor_db = {-20 * math.log10(abs(images['response'][index]) / dc):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"model: {error}")
