import argparse
import math
import sys

from measure.waveform import MeasureError, run


def _checked(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("nothing to pick from")
    for index, value in enumerate(values):
        if math.isnan(value):
            raise MeasureError(f"value {index} is not a number")
    return values


def worst(values, largest=True):
    values = _checked(values)
    best = 0
    for index, value in enumerate(values):
        if (value > values[best]) if largest else (value < values[best]):
            best = index
    return best, values[best]


def nearest(values, target):
    values = _checked(values)
    best = 0
    for index, value in enumerate(values):
        if abs(value - target) < abs(values[best] - target):
            best = index
    return best


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pick",
                                     description="Index of the worst value, or of the one nearest "
                                                 "a target. Ties go to the lower index.")
    commands = parser.add_subparsers(dest="command", required=True)
    worst_parser = commands.add_parser("worst")
    worst_parser.add_argument("--smallest", action="store_true", help="the smallest value is the worst")
    worst_parser.add_argument("values", type=float, nargs="+")
    nearest_parser = commands.add_parser("nearest")
    nearest_parser.add_argument("--target", type=float, required=True)
    nearest_parser.add_argument("values", type=float, nargs="+")
    options = parser.parse_args(argv)

    if options.command == "worst":
        index, value = worst(options.values, largest=not options.smallest)
    else:
        index = nearest(options.values, options.target)
        value = options.values[index]
    return {"index": index, "value": value}


def main(argv=None):
    return run("measure.pick", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
