"""Tables written by ngspice wrdata with wr_singlescale and wr_vecnames set."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasurementError(Exception):
    pass


class Table:
    def __init__(self, path, scale, columns):
        self.path = path
        self.scale = scale
        self.columns = columns

    def __len__(self):
        return len(self.columns[self.scale])

    @property
    def x(self):
        return self.columns[self.scale]

    @property
    def vectors(self):
        return [name for name in self.columns if name != self.scale]

    def column(self, name):
        if name not in self.columns:
            listed = ", ".join(self.columns)
            raise MeasurementError(f"{self.path}: no column {name} (the file has {listed})")
        return self.columns[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: {name} is complex where a real column is needed")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: {name} is real where a complex vector is needed")
        return values

    def require(self, points):
        if len(self) < points:
            raise MeasurementError(f"{self.path}: {len(self)} points, at least {points} needed")


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def not_negative(text):
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def read(path, scale=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # column names, a complex vector repeating its name
    header_line, header = lines[0]
    if NUMBER.fullmatch(header[0]):
        raise MeasurementError(f"{path}: the first line holds numbers, not column names (wr_vecnames unset)")
    if scale is not None and header[0] != scale:
        raise MeasurementError(f"{path}: the first column is {header[0]}, {scale} was expected")
    names = [header[0]]
    widths = [1]
    for name in header[1:]:
        if len(names) > 1 and name == names[-1] and widths[-1] == 1:
            widths[-1] = 2
        elif name in names:
            raise MeasurementError(f"{path}, line {header_line}: column {name} appears twice")
        else:
            names.append(name)
            widths.append(1)

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}, line {number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = lines[1 + int(np.argmin(finite))][0]
        raise MeasurementError(f"{path}, line {number}: a value overflows")

    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        number = lines[2 + int(np.argmax(steps <= 0))][0]
        raise MeasurementError(f"{path}, line {number}: {header[0]} does not increase")

    columns = {}
    position = 0
    for name, width in zip(names, widths):
        if width == 1:
            columns[name] = data[:, position]
        else:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
        position += width
    return Table(path, header[0], columns)


def crossings(x, y, level, rising):
    """Positions where y passes through level in one direction, linear in x."""
    above = y > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    x0, x1 = x[index], x[index + 1]
    y0, y1 = y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def figure(name, value, decimals):
    return f"{name} = {value:.{decimals}f}"


def run(program, measure, args):
    """Print the lines of a measurement, or its failure on stderr with a non-zero status."""
    try:
        lines = measure(args)
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
