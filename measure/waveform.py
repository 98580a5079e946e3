import math
import sys

import numpy as np


class MeasureError(Exception):
    def __init__(self, reason, path=None):
        self.reason = reason
        self.path = None if path is None else str(path)
        super().__init__(reason if path is None else f"{path}: {reason}")


class Record:
    """Columns of one ngspice wrdata file.

    With a header line (set wr_vecnames) vectors are selected by name. A
    complex vector shows up as two adjacent columns of the same name, and a
    column named like the first one starts a new scale group, which is how
    files written without set wr_singlescale look. Without a header, columns
    are selected by their 1-based position and the scale is column 1.
    """

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.data = data
        self.vectors = self._layout() if names is not None else None

    def _layout(self):
        scale_name = self.names[0]
        vectors = {}
        scale_column = 0
        column = 1
        while column < len(self.names):
            name = self.names[column]
            if name == scale_name:
                scale_column = column
                column += 1
                continue
            end = column
            while end < len(self.names) and self.names[end] == name:
                end += 1
            if end - column > 2:
                raise MeasureError(f"column name {name!r} repeated {end - column} times", self.path)
            if name in vectors:
                raise MeasureError(f"vector {name!r} written twice", self.path)
            vectors[name] = (scale_column, list(range(column, end)))
            column = end
        if not vectors:
            raise MeasureError("header names a scale but no vector", self.path)
        return vectors

    def _columns(self, column, width):
        if self.names is None:
            return self._columns_by_position(column, width)

        if column is None:
            if len(self.vectors) != 1:
                raise MeasureError(f"{len(self.vectors)} vectors in file, name one of "
                                   f"{', '.join(self.vectors)}", self.path)
            column = next(iter(self.vectors))
        key = str(column).lower()
        if key not in self.vectors:
            raise MeasureError(f"no vector named {column!r} (found {', '.join(self.vectors)})",
                               self.path)
        scale, values = self.vectors[key]
        if len(values) != width:
            kind = {1: "a real column", 2: "a real/imaginary pair"}
            raise MeasureError(f"vector {column!r} is {kind[len(values)]}, expected {kind[width]}",
                               self.path)
        return scale, values

    def _columns_by_position(self, column, width):
        count = self.data.shape[1]
        if column is None:
            if count != 1 + width:
                raise MeasureError(f"{count} columns and no header, give the column number",
                                   self.path)
            first = 2
        else:
            try:
                first = int(column)
            except ValueError:
                raise MeasureError(f"no header line, so column {column!r} must be a number",
                                   self.path) from None
        if first < 2 or first + width - 1 > count:
            raise MeasureError(f"column {first} out of range 2..{count - width + 1}", self.path)
        return 0, list(range(first - 1, first - 1 + width))

    def real(self, column=None):
        scale, values = self._columns(column, 1)
        return self.data[:, scale], self.data[:, values[0]]

    def complex(self, column=None):
        scale, values = self._columns(column, 2)
        return self.data[:, scale], self.data[:, values[0]] + 1j * self.data[:, values[1]]

    def difference(self, column=None, minus=None):
        scale, values = self.real(column)
        if minus is None:
            return scale, values
        other_scale, other = self.real(minus)
        if not np.array_equal(scale, other_scale):
            raise MeasureError(f"vectors {column!r} and {minus!r} have different scales", self.path)
        return scale, values - other


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise MeasureError("no such file", path) from None
    except OSError as error:
        raise MeasureError(f"cannot read ({error.strerror})", path) from None

    # Lines starting with '#' are comments, so generated case files can say where they came from.
    names = None
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        if width is None:
            width = len(fields)
            if not _is_number(fields[0]):
                names = [field.lower() for field in fields]
                if width < 2:
                    raise MeasureError(f"line {number}: header holds a single name", path)
                continue

        if len(fields) != width:
            raise MeasureError(f"line {number}: expected {width} fields, found {len(fields)}", path)
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"line {number}: non-numeric field {bad!r}", path) from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"line {number}: non-finite value", path)
        rows.append(row)

    if width is None:
        raise MeasureError("empty file", path)
    if len(rows) < 2:
        raise MeasureError(f"too few points ({len(rows)})", path)
    data = np.array(rows, dtype=float)
    if names is None and width < 2:
        raise MeasureError("a single column holds no scale and value", path)
    return Record(path, names, data)


def check_scale(scale, label, minimum, path=None):
    if len(scale) < minimum:
        raise MeasureError(f"too few points ({len(scale)}, need {minimum})", path)
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{label} not increasing at point {index + 1} "
                           f"({scale[index - 1]:g} then {scale[index]:g})", path)


def report(values):
    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.7g}")


def run(program, measure, argv):
    try:
        report(measure(argv))
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0
