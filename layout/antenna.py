import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
START = "Running antenna checks."
FINISH = "antennacheck finished."
PROGRESS = re.compile(r"\s*\d+ gates analyzed\.")
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"

# One violation as antennacheck debug prints it, line by line
VIOLATION = [
    re.compile(r"Cell: (\S+)"),
    re.compile(r"Antenna violation detected at plane (\S+(?: contact)?)"),
    re.compile(r"Effective antenna ratio (\S+) > limit (\S+)"),
    re.compile(r"Gate rect " + RECT),
    re.compile(r"Antenna rect " + RECT),
]


class ReportError(Exception):
    pass


def only_line(lines, pattern, what):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines of {what} in Magic's output, not one")
    return found[0]


def parse(text):
    lines = text.splitlines()
    for marker in (START, FINISH):
        if lines.count(marker) != 1:
            raise ReportError(f"'{marker}' appears {lines.count(marker)} times in Magic's output, not once")
    first = lines.index(START) + 1
    last = lines.index(FINISH)
    if last < first:
        raise ReportError(f"'{FINISH}' comes before '{START}'")

    # REPORT
    violations = []
    fields = []
    for number in range(first, last):
        line = lines[number]
        if not fields and PROGRESS.fullmatch(line):
            continue
        match = VIOLATION[len(fields)].fullmatch(line)
        if not match:
            raise ReportError(f"unparsed line {number + 1} of Magic's output: {line!r}")
        fields.append(match.groups())
        if len(fields) == len(VIOLATION):
            (cell,), (plane,), (ratio, limit), gate, _ = fields
            violations.append(dict(cell=cell, plane=plane, ratio=float(ratio), limit=float(limit),
                                   gate=[int(value) for value in gate]))
            fields = []
    if fields:
        raise ReportError(f"violation cut short at line {last} of Magic's output")

    # TOTALS
    # Every violation leaves feedback areas, so a clean report with feedback (or the reverse)
    # means that the printed report and the check disagree.
    tail = lines[last + 1:]
    scale = float(only_line(tail, re.compile(r"antenna scale: (\S+)"), "scale")[1])
    feedback = int(only_line(tail, re.compile(r"antenna feedback: (\d+)"), "feedback count")[1])
    if bool(violations) != bool(feedback):
        raise ReportError(f"{len(violations)} violations printed but {feedback} feedback areas")
    for violation in violations:
        violation["gate"] = [value * scale for value in violation["gate"]]
    return violations


def run(gds, cell, work, rcfile):
    if not gds.is_file():
        raise ReportError(f"no GDS at {gds}")
    if not rcfile.is_file():
        raise ReportError(f"no Magic rcfile at {rcfile}")
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*.ext"):
        stale.unlink()

    log = work / "antenna.log"
    environment = dict(os.environ, GDS=str(gds.resolve()), CELL=cell)
    with open(log, "w") as output:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(HERE / "antenna.tcl")],
                                cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ReportError(f"Magic exited with {result.returncode} (log {log})")
    missing = [line for line in text.splitlines() if line.startswith("antenna: no cell")]
    if missing:
        raise ReportError(f"{missing[0].removeprefix('antenna: ')} (log {log})")
    try:
        return parse(text)
    except ReportError as error:
        raise ReportError(f"{error} (log {log})") from None


def main():
    parser = argparse.ArgumentParser(description="Magic's antenna check on the top cell of a GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell, by default the GDS file's name")
    parser.add_argument("--work", type=Path, help="folder for the extraction and the log")
    parser.add_argument("--rcfile", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc")
    arguments = parser.parse_args()
    cell = arguments.cell or arguments.gds.stem
    work = arguments.work or Path("build/antenna") / cell

    try:
        violations = run(arguments.gds, cell, work, arguments.rcfile)
    except ReportError as error:
        print(f"antenna {cell}: check failed, {error}")
        return 2

    for violation in violations:
        x1, y1, x2, y2 = violation["gate"]
        print(f"antenna {cell}: {violation['cell']} on {violation['plane']}, ratio {violation['ratio']:g} "
              f"over {violation['limit']:g}, gate ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um")
    print(f"antenna {cell}: {len(violations)} violation{'' if len(violations) == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
