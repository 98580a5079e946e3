import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, check_scale, read, run


def settle(time, value, start, tol=0.01, final_window=None, final=None, path=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_scale(time, "time", 3, path)
    if len(value) != len(time):
        raise MeasureError(f"{len(value)} values for {len(time)} times", path)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)", path)
    if tol <= 0:
        raise MeasureError(f"tolerance must be positive, got {tol:g}", path)

    # FINAL VALUE
    if final_window is None:
        final_window = 0.1 * (time[-1] - time[0])
    if final_window <= 0:
        raise MeasureError(f"final window must be positive, got {final_window:g} s", path)
    if final is None:
        tail = time >= time[-1] - final_window
        if np.count_nonzero(tail) < 2:
            raise MeasureError(f"too few points in the final window of {final_window:g} s", path)
        steps = np.diff(time[tail])
        area = np.sum(steps * (value[tail][1:] + value[tail][:-1])) / 2.0
        final = area / (time[-1] - time[tail][0])
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no band", path)
    band = tol * abs(final)

    # LAST EXCURSION
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise MeasureError(f"too few points after {start:g} s", path)
    error = value[after] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        leaves = start
    else:
        last = int(outside[-1])
        if last == after.size - 1:
            raise MeasureError(f"still outside the {tol:g} band at the end of the record", path)
        index = int(after[last])
        edge = band if error[last] > 0 else -band
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        leaves = time[index] + fraction * (time[index + 1] - time[index])

    if time[-1] - leaves < final_window:
        raise MeasureError(f"record ends {time[-1] - leaves:g} s after the last excursion, "
                           f"less than the final window of {final_window:g} s", path)

    return {
        "settle_s": leaves - start,
        "settle_us": (leaves - start) * 1e6,
        "final_value": float(final),
    }


def edge(time, value, rising, label="the signal", path=None):
    """Time at which a logic waveform first crosses its mid-level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_scale(time, "time", 2, path)
    if len(value) != len(time):
        raise MeasureError(f"{len(value)} values for {len(time)} times", path)
    if value.max() - value.min() <= 0:
        raise MeasureError(f"{label} never changes", path)
    middle = (value.max() + value.min()) / 2.0
    high = value > middle
    if rising:
        crossings = np.flatnonzero(~high[:-1] & high[1:])
    else:
        crossings = np.flatnonzero(high[:-1] & ~high[1:])
    if crossings.size == 0:
        raise MeasureError(f"{label} never {'rises' if rising else 'falls'}", path)
    index = int(crossings[0])
    fraction = (value[index] - middle) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edge(time, value, path=None):
    return edge(time, value, False, "the release signal", path)


def rising_edge(time, value, path=None):
    return edge(time, value, True, "the ready signal", path)


def error_at(time, value, moment, final, path=None):
    """Relative distance from the final value at one moment, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:g} s is outside the record "
                           f"({time[0]:g} s to {time[-1]:g} s)", path)
    if final == 0:
        raise MeasureError("final value is zero, so a relative error has no scale", path)
    return abs(np.interp(moment, time, value) - final) / abs(final)


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle",
                                     description="Settling time of a transient from an ngspice wrdata file.")
    parser.add_argument("file")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--start", type=float, help="release time (s)")
    start.add_argument("--release", help="logic vector whose first falling edge is the release")
    parser.add_argument("--ready", help="logic vector whose first rising edge is the moment at which "
                                        "the output's error is reported")
    parser.add_argument("--column", help="output vector, or the positive side")
    parser.add_argument("--minus", help="negative side, subtracted from --column")
    parser.add_argument("--tol", type=float, default=0.01,
                        help="band as a fraction of the final value (default 0.01)")
    parser.add_argument("--final-window", type=float,
                        help="length of the window at the end averaged for the final value "
                             "(s, default 10%% of the record)")
    parser.add_argument("--final", type=float, help="final value, instead of the window average")
    options = parser.parse_args(argv)

    record = read(options.file)
    time, value = record.difference(options.column, options.minus)
    begin = options.start
    if options.release is not None:
        release_time, release = record.real(options.release)
        begin = falling_edge(release_time, release, path=record.path)
    values = settle(time, value, begin, options.tol, options.final_window,
                    options.final, path=record.path)
    if options.release is not None:
        values["release_us"] = begin * 1e6

    # ERROR AT READY
    if options.ready is not None:
        ready_time, ready = record.real(options.ready)
        moment = rising_edge(ready_time, ready, path=record.path)
        error = error_at(time, value, moment, values["final_value"], path=record.path)
        values["ready_us"] = moment * 1e6
        values["ready_error_pct"] = 100.0 * error
    return values


def main(argv=None):
    return run("measure.settle", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
