import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError, read
from measure.f3db import f3db
from measure.pick import nearest, worst
from measure.settle import error_at, falling_edge, rising_edge, settle
from measure.thd import thd

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def cli(module, *arguments):
    # One BLAS thread, because each short run would otherwise start a pool on every core.
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(value)
    return result, values


def write_rows(path, text):
    path.write_text(text)
    return path


# THD

def test_thd_known_tone_cli():
    result, values = cli("thd", CASES / "tone_thd60.txt", "--f0", 100e3, "--start", 10e-6,
                         "--column", "v(outp)", "--minus", "v(outn)")
    assert result.returncode == 0, result.stderr
    assert list(values) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "vppd", "periods"]
    assert values["thd_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert values["hd2_dbc"] == pytest.approx(cases.TONE_HD2_DBC, abs=0.2)
    assert values["hd3_dbc"] == pytest.approx(cases.TONE_HD3_DBC, abs=0.2)
    assert values["vppd"] == pytest.approx(2 * cases.TONE_AMPLITUDE, rel=1e-3)
    assert values["periods"] == 2


def test_thd_one_period_and_two_harmonics():
    time, value = read(CASES / "tone_thd60.txt").difference("v(outp)", "v(outn)")
    one = thd(time, value, 100e3, 10e-6, periods=1)
    assert one["periods"] == 1
    assert one["thd_dbc"] == pytest.approx(-60.0, abs=0.2)
    second_only = thd(time, value, 100e3, 10e-6, harmonics=2)
    assert second_only["thd_dbc"] == pytest.approx(cases.TONE_HD2_DBC, abs=0.2)


def test_thd_one_side_keeps_common_mode():
    time, value = read(CASES / "tone_thd60.txt").real("v(outp)")
    single = thd(time, value, 100e3, 10e-6)
    assert single["vppd"] == pytest.approx(cases.TONE_AMPLITUDE, rel=1e-3)
    assert single["hd2_dbc"] > -40


def test_thd_clean_tone_below_100_dbc():
    time = cases.uneven_time(40e-6, 50e-9, np.random.default_rng(11), breaks=[5e-6])
    value = np.round(0.5 * np.sin(2 * math.pi * 100e3 * time + 0.4), 8)
    result = thd(time, value, 100e3, 5e-6)
    assert result["periods"] == 3
    assert result["thd_dbc"] < -100
    assert result["vppd"] == pytest.approx(1.0, rel=1e-3)


def test_thd_window_guards():
    time, value = read(CASES / "tone_thd60.txt").difference("v(outp)", "v(outn)")
    with pytest.raises(MeasureError, match="shorter than one period"):
        thd(time, value, 100e3, 25e-6)
    with pytest.raises(MeasureError, match="3 periods requested, 2 fit"):
        thd(time, value, 100e3, 10e-6, periods=3)
    with pytest.raises(MeasureError, match="before the record"):
        thd(time, value, 100e3, -1e-6)


# F3DB

def test_f3db_first_order_complex_cli():
    result, values = cli("f3db", CASES / "ac_rc1.txt", "--form", "complex")
    assert result.returncode == 0, result.stderr
    assert list(values) == ["f3db_hz", "f3db_mhz", "dc_gain", "dc_gain_db"]
    assert values["f3db_hz"] == pytest.approx(cases.CORNER, rel=5e-3)
    assert values["f3db_mhz"] == pytest.approx(cases.CORNER / 1e6, rel=5e-3)
    assert values["dc_gain"] == pytest.approx(1.0, rel=1e-3)


def test_f3db_second_order_magnitude():
    frequency, magnitude = read(CASES / "ac_bw2.txt").real("mag(v(out))")
    result = f3db(frequency, magnitude)
    assert result["f3db_hz"] == pytest.approx(cases.CORNER, rel=5e-3)
    assert result["dc_gain"] == pytest.approx(cases.TRANSIMPEDANCE, rel=1e-3)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(cases.TRANSIMPEDANCE), abs=0.01)


def test_f3db_interpolates_in_log_frequency_and_db():
    result = f3db([1e3, 1e5, 1e7], [1.0, 1.0, 10 ** (-6 / 20)])
    assert result["f3db_hz"] == pytest.approx(10 ** (5 + 2 * 10 * math.log10(2) / 6), rel=1e-9)


def test_f3db_form_is_never_guessed():
    with pytest.raises(MeasureError, match="real/imaginary pair, expected a real column"):
        read(CASES / "ac_rc1.txt").real("v(out)")
    with pytest.raises(MeasureError, match="real column, expected a real/imaginary pair"):
        read(CASES / "ac_bw2.txt").complex("mag(v(out))")
    with pytest.raises(MeasureError, match="2 vectors in file"):
        read(CASES / "ac_bw2.txt").real()
    result, values = cli("f3db", CASES / "ac_rc1.txt", "--form", "mag")
    assert result.returncode != 0 and not values
    assert "ac_rc1.txt" in result.stderr and "real/imaginary pair" in result.stderr


def test_f3db_guards():
    frequency, magnitude = read(CASES / "ac_bw2.txt").real("mag(v(out))")
    low = frequency < 500e3
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        f3db(frequency[low], magnitude[low])
    high = frequency > 2e6
    with pytest.raises(MeasureError, match="less than 10 times below"):
        f3db(frequency[high], magnitude[high])
    with pytest.raises(MeasureError, match="data start above"):
        f3db([1e3, 1e7, 1e8], [1.0, 0.1, 0.01])
    with pytest.raises(MeasureError, match="negative value"):
        f3db([1e3, 1e5, 1e7], [1.0, -1.0, 0.1])


# SETTLE

def butterworth_settling(tol):
    omega = 2 * math.pi * cases.STEP_CORNER

    def excess(t):
        return abs(cases.butterworth2_step(np.array([t]), cases.STEP_CORNER)[0] - 1) - tol

    grid = np.linspace(0, 20 / omega, 20001)
    outside = [t for t in grid if excess(t) > 0]
    last = outside[-1]
    return brentq(excess, last, last + grid[1], xtol=1e-15)


def test_settle_second_order_negative_cli():
    expected = butterworth_settling(0.01)
    assert expected == pytest.approx(0.77e-6, rel=0.5)
    result, values = cli("settle", CASES / "step_bw2.txt", "--start", cases.STEP_RELEASE,
                         "--column", "v(outp)", "--minus", "v(outn)")
    assert result.returncode == 0, result.stderr
    assert list(values) == ["settle_s", "settle_us", "final_value"]
    assert values["settle_s"] == pytest.approx(expected, rel=0.02)
    assert values["settle_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert values["final_value"] == pytest.approx(cases.STEP_FINAL, rel=1e-3)


def test_settle_second_order_positive():
    expected = butterworth_settling(0.01)
    time = 2e-6 + cases.uneven_time(6e-6, 12e-9, np.random.default_rng(5))
    value = 0.3 * cases.butterworth2_step(time - 2e-6, cases.STEP_CORNER)
    result = settle(time, value, 2e-6)
    assert result["settle_s"] == pytest.approx(expected, rel=0.02)
    assert result["final_value"] == pytest.approx(0.3, rel=1e-3)
    assert settle(time, value, 2e-6, final=0.3)["settle_s"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settle_first_order(final):
    tau = 0.2e-6
    time = cases.uneven_time(4e-6, 10e-9, np.random.default_rng(9), breaks=[1e-6])
    value = np.where(time < 1e-6, 0.0, final * (1 - np.exp(-(time - 1e-6) / tau)))
    result = settle(time, value, 1e-6)
    assert result["settle_s"] == pytest.approx(tau * math.log(100), rel=0.02)
    loose = settle(time, value, 1e-6, tol=0.1)
    assert loose["settle_s"] == pytest.approx(tau * math.log(10), rel=0.02)


def test_settle_guards():
    time = np.linspace(0, 4e-6, 401)
    value = 0.25 * (1 - np.exp(-time / 0.2e-6))
    assert settle(time, np.full_like(time, 0.2), 0.0)["settle_s"] == 0.0
    with pytest.raises(MeasureError, match="less than the final window"):
        settle(time, value, 0.0, final_window=3.5e-6)
    drifting = value + np.where(time > 3.9e-6, 0.01, 0.0)
    with pytest.raises(MeasureError, match="end of the record"):
        settle(time, drifting, 0.0, final=0.25)
    with pytest.raises(MeasureError, match="final value is zero"):
        settle(time, value, 0.0, final=0.0)
    with pytest.raises(MeasureError, match="outside the record"):
        settle(time, value, 5e-6)


def test_settle_release_from_falling_edge(tmp_path):
    tau = 0.2e-6
    time = cases.uneven_time(6e-6, 10e-9, np.random.default_rng(11), breaks=[2e-6])
    clamp = np.where(time < 2e-6, 1.8, 0.0)
    value = np.where(time < 2e-6, 0.0, -0.25 * (1 - np.exp(-(time - 2e-6) / tau)))
    assert falling_edge(time, clamp) == pytest.approx(2e-6, abs=11e-9)
    with pytest.raises(MeasureError, match="never falls"):
        falling_edge(time, 1.8 - clamp)
    with pytest.raises(MeasureError, match="never changes"):
        falling_edge(time, np.zeros_like(time))
    rows = "time vd clamp\n" + "".join(f"{t:.9e} {v:.9e} {c:.3f}\n" for t, v, c in zip(time, value, clamp))
    path = write_rows(tmp_path / "wakeup.txt", rows)
    result, values = cli("settle", path, "--release", "clamp", "--column", "vd")
    assert result.returncode == 0, result.stderr
    assert values["release_us"] == pytest.approx(2.0, abs=0.011)
    assert values["settle_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=0.05)


def wake_up(tmp_path, ready, final=-0.25, tau=0.2e-6, garble=None):
    """A clamp released at 1 us, a first-order step and READY, as the wakeup bench writes them."""
    time = cases.uneven_time(6e-6, 10e-9, np.random.default_rng(13),
                             breaks=[1e-6, 1.59e-6, 1.61e-6, 4e-6, 4.02e-6])
    clamp = np.where(time < 1e-6, 1.8, 0.0)
    value = np.where(time < 1e-6, 0.0, final * (1 - np.exp(-(time - 1e-6) / tau)))
    fields = [f"{level:.6f}" for level in ready(time)]
    if garble is not None:
        fields[garble] = "1.8O"
    rows = "time vd clamp ready\n" + "".join(f"{t:.12e} {v:.12e} {c:.3f} {r}\n"
                                              for t, v, c, r in zip(time, value, clamp, fields))
    return time, value, write_rows(tmp_path / "wakeup.txt", rows)


def ramp(time, start):
    # 20 ns long, so a ramp that starts on a breakpoint crosses its mid-level exactly 10 ns later
    return 1.8 * np.clip((time - start) / 20e-9, 0.0, 1.0)


def ready_pulse(time):
    return ramp(time, 1.59e-6) - ramp(time, 4e-6)


def ready_low(time):
    return np.zeros_like(time)


def ready_falling(time):
    return 1.8 - ramp(time, 1.59e-6)


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_ready_error_of_a_first_order_step(tmp_path, final):
    tau = 0.2e-6
    time, value, path = wake_up(tmp_path, ready_pulse, final, tau)
    assert rising_edge(time, ready_pulse(time)) == pytest.approx(1.6e-6, abs=1e-12)
    assert falling_edge(time, ready_pulse(time)) == pytest.approx(4.01e-6, abs=1e-12)
    assert error_at(time, value, 1.6e-6, final) == pytest.approx(math.exp(-3), rel=0.005)

    result, values = cli("settle", path, "--release", "clamp", "--ready", "ready", "--column", "vd")
    assert result.returncode == 0, result.stderr
    assert list(values) == ["settle_s", "settle_us", "final_value", "release_us", "ready_us",
                            "ready_error_pct"]
    assert values["ready_us"] == pytest.approx(1.6, abs=1e-6)
    assert values["ready_error_pct"] == pytest.approx(100 * math.exp(-3), rel=0.005)


def test_ready_error_guards():
    time = np.linspace(0, 4e-6, 401)
    value = 0.25 * (1 - np.exp(-time / 0.2e-6))
    with pytest.raises(MeasureError, match="outside the record"):
        error_at(time, value, 5e-6, 0.25)
    with pytest.raises(MeasureError, match="final value is zero"):
        error_at(time, value, 1e-6, 0.0)
    with pytest.raises(MeasureError, match="ready signal never rises"):
        rising_edge(time, ready_falling(time))
    with pytest.raises(MeasureError, match="ready signal never changes"):
        rising_edge(time, ready_low(time))


@pytest.mark.parametrize("ready, garble, reason", [
    (ready_low, None, "ready signal never changes"),
    (ready_falling, None, "ready signal never rises"),
    (ready_pulse, 200, "non-numeric field '1.8O'"),
])
def test_bad_ready_fails(tmp_path, ready, garble, reason):
    path = wake_up(tmp_path, ready, garble=garble)[2]
    result, values = cli("settle", path, "--release", "clamp", "--ready", "ready", "--column", "vd")
    assert result.returncode != 0 and not values
    assert reason in result.stderr


def test_missing_ready_vector_fails(tmp_path):
    path = wake_up(tmp_path, ready_pulse)[2]
    result, values = cli("settle", path, "--release", "clamp", "--ready", "v(ready)", "--column", "vd")
    assert result.returncode != 0 and not values
    assert "no vector named 'v(ready)'" in result.stderr


# PICK

def test_pick_worst_both_orders_and_ties():
    assert worst([1, 3]) == (1, 3)
    assert worst([3, 1]) == (0, 3)
    assert worst([1, 3], largest=False) == (0, 1)
    assert worst([3, 1], largest=False) == (1, 1)
    assert worst([-2, -5]) == (0, -2)
    assert worst([2, 5, 5]) == (1, 5)
    assert worst([1, 0, 0], largest=False) == (1, 0)


def test_pick_nearest_both_orders_and_ties():
    assert nearest([0.95e6, 1.2e6], 1e6) == 0
    assert nearest([1.2e6, 0.95e6], 1e6) == 1
    assert nearest([1.02e6, 0.99e6, 1.5e6], 1e6) == 1
    # Ties go to the lower index, so the lower trim code wins an equal distance.
    assert nearest([0.9e6, 1.1e6], 1e6) == 0
    assert nearest([1.1e6, 0.9e6], 1e6) == 0


def test_pick_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="nothing to pick"):
        worst([])
    with pytest.raises(MeasureError, match="not a number"):
        nearest([1.0, math.nan], 1.0)


def test_pick_cli():
    result, values = cli("pick", "nearest", "--target", 1e6, 0.9e6, 1.05e6, 1.1e6)
    assert result.returncode == 0, result.stderr
    assert values == {"index": 1, "value": 1.05e6}
    result, values = cli("pick", "worst", "--smallest", 3, -1, -1)
    assert values == {"index": 1, "value": -1}


# FILE ERRORS

def test_missing_file(tmp_path):
    missing = tmp_path / "nowhere.txt"
    with pytest.raises(MeasureError, match="no such file") as caught:
        read(missing)
    assert caught.value.path == str(missing)
    assert str(missing) in str(caught.value)
    result, values = cli("settle", missing, "--start", 0)
    assert result.returncode != 0 and not values
    assert str(missing) in result.stderr and "no such file" in result.stderr


def test_garbled_files():
    with pytest.raises(MeasureError, match=r"line 4: non-numeric field '1.0000O000e-03'"):
        read(CASES / "garbled_field.txt")
    with pytest.raises(MeasureError, match="line 5: expected 2 fields, found 1"):
        read(CASES / "short_row.txt")
    for name in ["garbled_field.txt", "short_row.txt"]:
        result, values = cli("thd", CASES / name, "--f0", 1e6, "--start", 0)
        assert result.returncode != 0 and not values
        assert name in result.stderr and "line" in result.stderr


def test_other_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="empty file"):
        read(write_rows(tmp_path / "empty.txt", ""))
    with pytest.raises(MeasureError, match="empty file"):
        read(write_rows(tmp_path / "comment.txt", "# nothing\n\n"))
    with pytest.raises(MeasureError, match=r"too few points \(1\)"):
        read(write_rows(tmp_path / "one.txt", "time v(out)\n0 1\n"))
    with pytest.raises(MeasureError, match="non-finite"):
        read(write_rows(tmp_path / "nan.txt", "time v(out)\n0 1\n1e-9 nan\n"))
    with pytest.raises(MeasureError, match="line 3: expected 2 fields, found 3"):
        read(write_rows(tmp_path / "long.txt", "time v(out)\n0 1\n1e-9 1 2\n"))

    backwards = read(write_rows(tmp_path / "backwards.txt",
                                "time v(out)\n0 0\n2e-9 1\n1e-9 1\n3e-9 1\n4e-9 1\n"))
    time, value = backwards.real("v(out)")
    with pytest.raises(MeasureError, match="time not increasing at point 3"):
        settle(time, value, 0.0, path=backwards.path)

    with pytest.raises(MeasureError, match=r"no vector named 'v\(outq\)'"):
        read(CASES / "tone_thd60.txt").real("v(outq)")


def test_file_without_header(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    rows = "".join(f"{t:.8e} {2 * t:.8e} {3 * t:.8e}\n" for t in time)
    record = read(write_rows(tmp_path / "plain.txt", rows))
    scale, value = record.real("3")
    assert np.allclose(value, 3 * time)
    with pytest.raises(MeasureError, match="must be a number"):
        record.real("v(out)")
    with pytest.raises(MeasureError, match="give the column number"):
        record.real()
