import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "antenna.py"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

_spec = importlib.util.spec_from_file_location("antenna", SCRIPT)
antenna = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(antenna)


# An nfet (l 0.15 um) whose gate is joined to a 0.14 um met1 line of the given length and nothing else
def draw_line(folder, length):
    folder.mkdir()
    environment = dict(os.environ, LENGTH=str(length))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(CASES / "antenna_line.tcl")],
                   cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    gds = folder / "line.gds"
    assert gds.stat().st_size > 0
    return gds


def check(gds, work):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "--work", str(work)],
                          capture_output=True, text=True)


def count(result):
    found = re.findall(r"^antenna line: (\d+) violations?$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0])


@pytest.fixture(scope="module")
def long_line(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    gds = draw_line(folder / "long", 1000)
    return check(gds, folder / "long_check"), folder / "long_check" / "antenna.log"


def test_long_line_is_flagged(long_line):
    result, _ = long_line
    assert result.returncode == 1, result.stdout
    assert count(result) >= 1
    # Sidewall model: 2 x 1000 um x 0.36 um of met1 over 0.15 um^2 of gate, against 400
    assert re.search(r"^antenna line: gate_device on metal1, ratio 48\d\d(\.\d+)? over 400,", result.stdout, re.M)


def test_short_line_is_clean(tmp_path):
    result = check(draw_line(tmp_path / "short", 20), tmp_path / "check")
    assert result.returncode == 0, result.stdout
    assert count(result) == 0


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "line.gds", tmp_path / "check")
    assert result.returncode == 2
    assert "check failed, no GDS at" in result.stdout
    assert not re.search(r"\d+ violations?$", result.stdout, re.M)


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "line.gds"
    gds.write_bytes(b"not a stream file\n" * 64)
    result = check(gds, tmp_path / "check")
    assert result.returncode == 2
    assert "check failed, no cell line in" in result.stdout


# REPORT PARSING
# Each case is the real report of the long line with one thing taken away or added.

def test_report_of_long_line_parses(long_line):
    _, log = long_line
    violations = antenna.parse(log.read_text())
    assert len(violations) >= 1
    assert violations[0]["plane"] == "metal1"
    assert violations[0]["gate"] == pytest.approx([0.29, 0.44, 0.44, 1.44], abs=1e-6)


@pytest.mark.parametrize("edit", ["no finish", "no feedback", "foreign line", "cut violation", "no violation"])
def test_damaged_report_fails(long_line, edit):
    _, log = long_line
    lines = log.read_text().splitlines()
    first = lines.index("Antenna violation detected at plane metal1")
    if edit == "no finish":
        lines.remove("antennacheck finished.")
    elif edit == "no feedback":
        lines = [line for line in lines if not line.startswith("antenna feedback:")]
    elif edit == "foreign line":
        lines.insert(first, "Error:  something went wrong")
    elif edit == "cut violation":
        del lines[first + 1]
    else:
        # the feedback count still says that there was one
        del lines[first - 1:first + 4]
    with pytest.raises(antenna.ReportError):
        antenna.parse("\n".join(lines))
