import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VIEWS = ROOT / "build" / "layout"

_spec = importlib.util.spec_from_file_location("liberty", ROOT / "flow" / "liberty.py")
liberty = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(liberty)

STA_SCRIPT = """\
read_liberty {kit}
read_liberty {view}
read_verilog {cases}/liberty_soc.v
link_design liberty_soc
read_sdc {cases}/liberty_soc.sdc
puts "CHECK SETUP"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "END CHECK"
foreach delay {{max min}} {{
  puts "PATH $delay"
  report_checks -path_delay $delay -through [get_pins macro/READY] -fields {{slew cap}} -digits 6
}}
puts "UNCONSTRAINED"
report_checks -unconstrained -to [get_pins ready_flop/D] -digits 6
"""


# TIMING THE WRAPPER

def time_wrapper(view, corner, work):
    kit = liberty.KIT_LIB / f"sky130_fd_sc_hd__{liberty.CORNERS[corner]['kit']}.lib"
    script = work / "soc.tcl"
    script.write_text(STA_SCRIPT.format(kit=kit, view=view, cases=CASES))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def view_table(view, name):
    text = Path(view).read_text()
    template = re.search(r"lu_table_template \(clock_transition_by_load\) \{(.*?)\}", text, re.S)
    table = re.search(rf"{name} \(clock_transition_by_load\) \{{\s*values \((.*?)\);", text, re.S)
    if not template or not table:
        return None
    index = [np.array([float(value) for value in found.split(",")])
             for found in re.findall(r'index_\d \("([^"]+)"\)', template.group(1))]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', table.group(1))]
    return index[0], index[1], np.array(rows)


def lookup(table, transition, load):
    """Bilinear in each cell of the grid, extrapolated from the edge cells as OpenSTA does."""
    index_1, index_2, values = table
    i = int(np.clip(np.searchsorted(index_1, transition) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, load) - 1, 0, len(index_2) - 2))
    u = (transition - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def judge(view, returncode, log):
    """Everything that keeps the wrapper from being timed through the view's CLK to READY arc."""
    problems = []
    if returncode != 0 or re.search(r"^(Error|Warning)", log, re.M):
        problems.append("OpenSTA failed or warned")

    found = re.search(r"^CHECK SETUP\n(.*?)^END CHECK", log, re.S | re.M)
    if not found:
        problems.append("no check_setup report")
    elif found.group(1).strip():
        problems.append(f"check_setup: {found.group(1).strip()}")

    capture = re.search(r"^UNCONSTRAINED\n(.*)", log, re.S | re.M)
    capture = capture.group(1) if capture else ""
    if "Endpoint: ready_flop" not in capture or not re.search(r"slack \((MET|VIOLATED)\)", capture):
        problems.append("READY's capture flop is unconstrained")

    table = view_table(view, "cell_rise")
    if table is None:
        problems.append("the view has no CLK to READY rise table")
    for delay in ("max", "min"):
        report = re.search(rf"^PATH {delay}\n(.*?)(?=^PATH |^UNCONSTRAINED)", log, re.S | re.M)
        text = report.group(1) if report else ""
        clock_pin = re.search(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ \^ macro/CLK \(siklo_macro\)", text, re.M)
        output = re.search(r"^\s+([\d.]+)\s+[\d.]+\s+([\d.]+)\s+[\d.]+ \^ macro/READY \(siklo_macro\)",
                           text, re.M)
        if "ready_flop/D" not in text or "slack" not in text or not clock_pin or not output:
            problems.append(f"no {delay} path from CLK through READY to its capture flop")
            continue
        if "VIOLATED" in text:
            problems.append(f"{delay} path through READY violates")
        if table is not None:
            expected = lookup(table, float(clock_pin.group(1)), float(output.group(1)))
            if abs(float(output.group(2)) - expected) > 1e-4:
                problems.append(f"{delay} path takes {output.group(2)} ns at READY, the view gives "
                                f"{expected:.6f} ns")
    return problems


# TESTS

@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_view_times_the_soc_wrapper(corner, tmp_path):
    view = VIEWS / f"siklo_macro_{corner}.lib"
    assert view.is_file(), f"no {view}: run make"
    problems = judge(view, *time_wrapper(view, corner, tmp_path))
    assert problems == []


def test_view_without_the_arc_fails(tmp_path):
    view = VIEWS / "siklo_macro_tt.lib"
    assert view.is_file(), f"no {view}: run make"
    text = view.read_text()
    stripped = re.sub(r"\n\s*timing \(\) \{.*?\n            \}", "", text, flags=re.S)
    assert "timing ()" not in stripped and stripped != text
    broken = tmp_path / "siklo_macro_tt.lib"
    broken.write_text(stripped)
    problems = judge(broken, *time_wrapper(broken, "tt", tmp_path))
    assert any("no max path" in problem for problem in problems), problems
    assert any("unconstrained" in problem for problem in problems), problems


def test_view_with_a_wrong_delay_fails(tmp_path):
    view = VIEWS / "siklo_macro_tt.lib"
    assert view.is_file(), f"no {view}: run make"
    text = view.read_text()
    table = re.search(r"cell_rise \(clock_transition_by_load\) \{\s*values \((.*?)\);", text, re.S)
    doubled = re.sub(r"\d+\.\d+", lambda value: f"{2 * float(value.group(0)):.6f}", table.group(1))
    broken = tmp_path / "siklo_macro_tt.lib"
    broken.write_text(text[:table.start(1)] + doubled + text[table.end(1):])
    problems = judge(view, *time_wrapper(broken, "tt", tmp_path))
    assert any("the view gives" in problem for problem in problems), problems
