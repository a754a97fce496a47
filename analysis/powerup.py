#!/usr/bin/env python3
"""Start-up time of the held samples after a power-up ramp."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError, not_negative, positive


def count(text):
    value = int(text)
    if value < 2:
        raise argparse.ArgumentTypeError(f"{text} is fewer than 2")
    return value


def fraction(text):
    value = float(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not between 0 and 1")
    return value


def samples(table, held, strobe, supply, level):
    """The held column where the strobe rises through a fraction of the supply."""
    margin = table.real(strobe) - level * table.real(supply)
    instants = wrdata.crossings(table.x, margin, 0.0, rising=True)
    return instants, np.interp(instants, table.x, table.real(held))


def measure(args):
    table = wrdata.read(args.file, scale="time")
    table.require(2)
    instants, values = samples(table, args.held, args.strobe, args.supply, args.level)
    if len(instants) < 3 * args.last:
        raise MeasurementError(f"{table.path}: {len(instants)} samples, at least {3 * args.last} needed")

    final = values[-args.last:].mean()
    spread = np.ptp(values[-args.last:])
    if spread > args.tol / 10:
        raise MeasurementError(f"the last {args.last} samples spread over {spread * 1e3:.3f} mV, "
                               f"more than a tenth of the band: the run ends before they settle")

    outside = np.flatnonzero(np.abs(values - final) > args.tol)
    if not len(outside):
        raise MeasurementError(f"every sample is within {args.tol * 1e3:g} mV of {final * 1e3:.3f} mV, "
                               f"there is no start-up")
    first = outside[-1] + 1
    if first > len(values) - 2 * args.last:
        raise MeasurementError(f"the samples enter the band at {instants[first] * 1e6:.3f} us, "
                               f"too close to the end of the run at {instants[-1] * 1e6:.3f} us")

    lines = [
        f"{len(values)} samples from {instants[0] * 1e6:.3f} to {instants[-1] * 1e6:.3f} us, "
        f"final {final * 1e3:.3f} mV from the last {args.last}",
        f"within {args.tol * 1e3:g} mV from the sample at {instants[first] * 1e6:.3f} us",
    ]
    # a run settled before the ramp ends counts from the ramp's end
    if instants[first] < args.ramp:
        lines.append(f"settled before the ramp ends at {args.ramp * 1e6:.3f} us")
    lines.append(wrdata.figure("start_us", max(instants[first] - args.ramp, 0.0) * 1e6, 3))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--held", required=True, help="held sample column")
    parser.add_argument("--strobe", required=True, help="column that rises once the sample is held")
    parser.add_argument("--supply", required=True, help="supply column")
    parser.add_argument("--ramp", type=not_negative, required=True, help="end of the supply ramp, in s")
    parser.add_argument("--level", type=fraction, default=0.95, help="strobe threshold as a fraction of the supply")
    parser.add_argument("--tol", type=positive, default=5e-3, help="band around the final value, in V")
    parser.add_argument("--last", type=count, default=5, help="samples averaged for the final value")
    return wrdata.run("powerup.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
