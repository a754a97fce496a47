#!/usr/bin/env python3
"""Lowest and highest output levels after an event, averaged over a short window."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError, positive

STEP = 20e-12


def record(text):
    path, _, start = text.rpartition("@")
    if not path:
        raise argparse.ArgumentTypeError(f"{text} is not FILE@START")
    try:
        return path, float(start)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{start} is not a time in s") from None


def averaged(time, values, start, stop, window):
    """Running mean over window on a uniform grid from start to stop."""
    grid = np.arange(start - window, stop + STEP / 2, STEP)
    level = np.interp(grid, time, values)
    width = int(round(window / STEP))
    running = np.convolve(level, np.ones(width) / width, mode="valid")
    return running[grid[width - 1:] >= start]


def measure(args):
    low, high, raw_low, raw_high = [], [], [], []
    for path, start in args.records:
        table = wrdata.read(path, scale="time")
        table.require(2)
        stop = start + args.span
        if start - args.window < table.x[0] or stop > table.x[-1]:
            raise MeasurementError(f"{table.path}: the record runs from {table.x[0] * 1e6:.4f} to "
                                   f"{table.x[-1] * 1e6:.4f} us, not over {start * 1e6:.4f} to {stop * 1e6:.4f} us")
        inside = (table.x >= start) & (table.x <= stop)
        for name in args.columns:
            values = table.real(name)
            mean = averaged(table.x, values, start, stop, args.window)
            low.append(mean.min())
            high.append(mean.max())
            raw_low.append(values[inside].min())
            raw_high.append(values[inside].max())
    return [
        wrdata.figure("entry_low_v", min(low), 5),
        wrdata.figure("entry_high_v", max(high), 5),
        wrdata.figure("entry_peak_low_v", min(raw_low), 5),
        wrdata.figure("entry_peak_high_v", max(raw_high), 5),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", type=record, help="wrdata file of a transient run and the event time, FILE@START")
    parser.add_argument("--columns", type=lambda text: text.split(","), required=True, help="output columns, comma-separated")
    parser.add_argument("--window", type=positive, default=5e-9, help="averaging window, in s")
    parser.add_argument("--span", type=positive, default=0.5e-6, help="time read after the event, in s")
    args = parser.parse_args(argv)
    if args.window >= args.span:
        parser.error("the window must be shorter than the span")
    return wrdata.run("excursion.py", measure, args)


if __name__ == "__main__":
    sys.exit(main())
