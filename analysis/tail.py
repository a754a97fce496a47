#!/usr/bin/env python3
"""Slow tail after a step: how far a held signal moves once the fast settling is over."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError, positive


def measure(args):
    table = wrdata.read(args.file, scale="time")
    table.require(2)
    signal = table.real(args.signal)
    strobe = table.real(args.strobe)
    low, high = strobe.min(), strobe.max()
    if high <= low:
        raise MeasurementError(f"{table.path}: {args.strobe} never switches")

    # one sample a cycle, at the strobe's falling edge
    edges = wrdata.crossings(table.x, strobe, 0.5 * (low + high), rising=False)
    before = edges[edges < args.step_time]
    after = edges[edges > args.step_time]
    if not len(before):
        raise MeasurementError(f"{args.strobe} does not fall before the step at {args.step_time:g} s")
    if len(after) < args.cycles:
        raise MeasurementError(f"{args.strobe} falls {len(after)} times after the step, "
                               f"{args.cycles} needed")
    samples = np.interp(np.concatenate([before[-1:], after[:args.cycles]]), table.x, signal)

    step = samples[1] - samples[0]
    if abs(step) < args.least:
        raise MeasurementError(f"the step is {step:.5f} V, less than {args.least:g} V")
    drift = samples[1:] - samples[1]
    worst = np.argmax(np.abs(drift))
    return [f"step {step:.5f} V, held sample {samples[1]:.5f} V at {after[0] * 1e9:.1f} ns, "
            f"{samples[-1]:.5f} V {args.cycles - 1} cycles later, "
            f"largest move {drift[worst] * 1e3:.4f} mV at {after[worst] * 1e9:.1f} ns",
            wrdata.figure(args.name, 100 * abs(drift[worst]) / abs(step), 4)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--signal", required=True, help="held signal column")
    parser.add_argument("--strobe", required=True, help="clock column; the signal is read where it falls")
    parser.add_argument("--step-time", type=positive, required=True, help="time of the step, in s")
    parser.add_argument("--cycles", type=int, default=20, help="cycles read after the step")
    parser.add_argument("--least", type=positive, default=0.1, help="smallest step accepted, in V")
    parser.add_argument("--name", default="tail_pct", help="name of the figure")
    return wrdata.run("tail.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
