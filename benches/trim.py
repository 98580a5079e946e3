"""Trim search: pick the code nearest 1 MHz at 27 C and 1.8 V, hold it at the corner's point."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import f3db, pick  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TARGET_HZ = 1e6
CODES = range(8)
DRAWN = ("stage1", "stage2", "bias")

FIXTURE = """
.param code=3
IDACP inp 0 dc 50u ac 0.5
IDACN inn 0 dc 50u ac -0.5
XPORTP inp 0 dac_port
XPORTN inn 0 dac_port
VDD vdd 0 {vdd}
XREF iref 0 reference
VBIAS bias_on 0 {vdd}
VCLAMP clamp 0 0
VT0 t0 0 {vdd*(code - 2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
XCORE vdd 0 inp inn outp outn iref bias_on clamp t0 t1 t2 siklo_core
XLOAD outp outn 0 load
"""


def core_subckt(root):
    text = (root / "circuits" / "siklo_core.spice").read_text()
    found = re.search(r"^\.subckt siklo_core .*?^\.ends siklo_core\s*$", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit("trim: no siklo_core subcircuit in circuits/siklo_core.spice")
    return found.group(0)


def schematic_cells(root, cells):
    """The netlist with every drawn cell as its schematic, whatever sign-off gave for it."""
    folder = root / "circuits"
    included = set()

    def expand(line):
        name = line.group(1)
        if name in included:
            return ""
        included.add(name)
        return (folder / name).read_text()

    for cell in DRAWN:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends\b[^\n]*$", cells, re.M | re.S | re.I)
        if not found:
            raise SystemExit(f"trim: no {cell} subcircuit in the netlist")
        text = (folder / f"{cell}.spice").read_text()
        text = re.sub(r"^\.include\s+(\S+)\s*$", expand, text, flags=re.M)
        cells = cells[:found.start()] + text + cells[found.end():]
    return cells


def simulate(work, name, lines, program="trim"):
    """Runs one deck in batch ngspice; returns its log."""
    deck = work / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = work / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise SystemExit(f"{program}: ngspice failed on {deck}, see {log}")
    return text


def run_codes(root, work, name, codes, point, schematic=False):
    """One AC sweep for each code; returns {code: f3db in Hz}."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if schematic:
        cells = schematic_cells(root, cells)
    fixture = (root / "benches" / "include" / "fixture.spice").read_text()
    lines = [f"SIKLO trim {name}", header]
    if point:
        lines += [".temp 27", ".param vdd=1.8"]
    lines += [cells, fixture, core_subckt(root), FIXTURE, ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "ac dec 40 10k 10meg",
                  "let mag_out = mag(v(outp) - v(outn))", f"wrdata {name}_code{code}.txt mag_out"]
    lines += ["quit", ".endc", ".end"]
    simulate(work, name, lines)
    found = {}
    for code in codes:
        data = f3db.measure([str(work / f"{name}_code{code}.txt"), "--form", "mag", "--column", "mag_out"])
        found[code] = data["f3db_hz"]
    return found


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])

    # PICK AT 27 C AND 1.8 V
    nominal = run_codes(root, work, "pick", list(CODES), point=True)
    for code, value in nominal.items():
        print(f"f3db_pick_code{code}_mhz = {value / 1e6:.5f}")
    index = pick.nearest([nominal[code] for code in CODES], TARGET_HZ)
    chosen = list(CODES)[index]

    # SHIFT FROM THE SCHEMATIC CORE
    # Zero while every block is simulated as its schematic; with the layouts it is the extraction's share.
    reference = run_codes(root, work, "schematic", [0, 7], point=True, schematic=True)
    shifts = {code: 100 * (nominal[code] / value - 1) for code, value in reference.items()}
    for code, shift in shifts.items():
        print(f"f3db_shift_code{code}_pct = {shift:.3f}")
    print(f"f3db_shift_max_pct = {max(abs(shift) for shift in shifts.values()):.3f}")

    # HOLD AT THE CORNER'S SUPPLY AND TEMPERATURE
    held = run_codes(root, work, "held", sorted({chosen, 3}), point=False)
    print(f"code = {chosen}")
    print(f"f3db_mhz = {held[chosen] / 1e6:.5f}")
    print(f"f3db_untrimmed_mhz = {held[3] / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"trim: {error}")
