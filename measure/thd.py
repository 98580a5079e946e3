import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.waveform import MeasureError, check_scale, read, run

FLOOR_DB = -300.0  # reported when the harmonics vanish to rounding


def _db(ratio):
    return max(20.0 * math.log10(ratio), FLOOR_DB) if ratio > 0 else FLOOR_DB


def spectrum(time, value, f0, start, periods=None, harmonics=10, points=64, path=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_scale(time, "time", 4, path)
    if len(value) != len(time):
        raise MeasureError(f"{len(value)} values for {len(time)} times", path)
    if f0 <= 0:
        raise MeasureError(f"fundamental frequency must be positive, got {f0:g}", path)
    if harmonics < 2:
        raise MeasureError(f"harmonics must be 2 or more, got {harmonics}", path)
    if points < 64:
        raise MeasureError(f"points per harmonic period must be 64 or more, got {points}", path)

    # WINDOW
    period = 1.0 / f0
    if start < time[0]:
        raise MeasureError(f"window start {start:g} s is before the record ({time[0]:g} s)", path)
    span = time[-1] - start
    fit = int(math.floor(span / period * (1.0 + 1e-9)))
    if fit < 1:
        raise MeasureError(f"waveform after {start:g} s is {span:g} s long, "
                           f"shorter than one period ({period:g} s)", path)
    if periods is None:
        periods = fit
    elif periods < 1 or periods > fit:
        raise MeasureError(f"{periods} periods requested, {fit} fit after {start:g} s", path)
    end = time[-1]
    begin = end - periods * period

    first = max(int(np.searchsorted(time, begin, side="right")) - 2, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 2, len(time))
    inside = np.count_nonzero((time >= begin) & (time <= end))
    if inside < 4 * harmonics * periods:
        raise MeasureError(f"too few points in the window ({inside} over {periods} periods "
                           f"for harmonic {harmonics})", path)

    # RESAMPLE
    # A cubic spline is used because linear interpolation of uneven simulator steps leaves
    # a residual near -95 dBc at 200 points a period, too close to a clean tone's floor.
    per_period = points * max(harmonics, 3)
    count = per_period * periods
    grid = begin + (end - begin) * np.arange(count) / count
    uniform = CubicSpline(time[first:last], value[first:last])(grid)

    # SPECTRUM
    amplitude = 2.0 * np.abs(np.fft.rfft(uniform) / count)
    frequency = np.arange(len(amplitude)) * f0 / periods
    return frequency, amplitude, periods


def thd(time, value, f0, start, periods=None, harmonics=10, points=64, path=None):
    _, amplitude, periods = spectrum(time, value, f0, start, periods, harmonics, points, path)
    amplitude = amplitude[periods * np.arange(1, max(harmonics, 3) + 1)]
    fundamental = amplitude[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the window", path)
    distortion = math.sqrt(float(np.sum(amplitude[1:harmonics] ** 2)))

    return {
        "thd_dbc": _db(distortion / fundamental),
        "hd2_dbc": _db(amplitude[1] / fundamental),
        "hd3_dbc": _db(amplitude[2] / fundamental),
        "vppd": 2.0 * float(fundamental),
        "periods": periods,
    }


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.thd",
                                     description="THD of a transient tone from an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True, help="fundamental frequency (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start time (s)")
    parser.add_argument("--column", help="output vector, or the positive side")
    parser.add_argument("--minus", help="negative side, subtracted from --column")
    parser.add_argument("--periods", type=int, help="whole periods taken from the end (default all that fit)")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted (default 10)")
    parser.add_argument("--points", type=int, default=64,
                        help="samples per period of the highest harmonic (default 64)")
    options = parser.parse_args(argv)

    record = read(options.file)
    time, value = record.difference(options.column, options.minus)
    return thd(time, value, options.f0, options.start, options.periods,
               options.harmonics, options.points, path=record.path)


def main(argv=None):
    return run("measure.thd", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
