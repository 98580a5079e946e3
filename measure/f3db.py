import argparse
import math
import sys

import numpy as np

from measure.waveform import MeasureError, check_scale, read, run


def f3db(frequency, magnitude, start_ratio=10.0, path=None):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude)
    check_scale(frequency, "frequency", 3, path)
    if len(magnitude) != len(frequency):
        raise MeasureError(f"{len(magnitude)} values for {len(frequency)} frequencies", path)
    if np.iscomplexobj(magnitude):
        magnitude = np.abs(magnitude)
    elif np.any(magnitude < 0):
        raise MeasureError("negative value in a magnitude column", path)
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency[0]:g} Hz", path)

    gain = float(magnitude[0])
    if gain <= 0:
        raise MeasureError("zero gain at the first frequency", path)
    target = gain / math.sqrt(2.0)
    below = np.flatnonzero(magnitude < target)
    if below.size == 0:
        raise MeasureError(f"gain never falls 3 dB below {gain:g} up to {frequency[-1]:g} Hz", path)

    # CROSSING
    index = int(below[0])
    if index == 1:
        raise MeasureError(f"data start above the -3 dB frequency "
                           f"(gain already below {target:g} at {frequency[1]:g} Hz)", path)
    if magnitude[index] <= 0:
        raise MeasureError(f"zero gain at {frequency[index]:g} Hz", path)
    x0, x1 = np.log10(frequency[index - 1:index + 1])
    y0, y1 = 20.0 * np.log10(magnitude[index - 1:index + 1])
    level = 20.0 * math.log10(target)
    corner = 10.0 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))

    # The first point is taken as the low-frequency gain, which only holds well below the corner.
    if corner < start_ratio * frequency[0]:
        raise MeasureError(f"data start at {frequency[0]:g} Hz, less than {start_ratio:g} times "
                           f"below the -3 dB frequency {corner:g} Hz", path)

    return {
        "f3db_hz": corner,
        "f3db_mhz": corner / 1e6,
        "dc_gain": gain,
        "dc_gain_db": 20.0 * math.log10(gain),
    }


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.f3db",
                                     description="-3 dB frequency from an ngspice AC wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--form", choices=["mag", "complex"], required=True,
                        help="mag: one linear magnitude column, complex: real and imaginary columns")
    parser.add_argument("--column", help="vector name, or its first column number without a header")
    parser.add_argument("--start-ratio", type=float, default=10.0,
                        help="lowest ratio of the -3 dB frequency to the first frequency (default 10)")
    options = parser.parse_args(argv)

    record = read(options.file)
    if options.form == "mag":
        frequency, magnitude = record.real(options.column)
    else:
        frequency, magnitude = record.complex(options.column)
    return f3db(frequency, magnitude, options.start_ratio, path=record.path)


def main(argv=None):
    return run("measure.f3db", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
