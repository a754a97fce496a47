#!/usr/bin/env python3
"""Settling time of a signal within one phase of the clock."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError, not_negative, positive


def times(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a list of times") from None
    if sorted(values) != values:
        raise argparse.ArgumentTypeError(f"{text} does not increase")
    return values


def span(text):
    values = times(text)
    if len(values) != 2 or values[0] >= values[1]:
        raise argparse.ArgumentTypeError(f"{text} is not LOW,HIGH")
    return values


def phase_window(table, phase, after, guard=0.0):
    clock = table.real(phase)
    low, high = clock.min(), clock.max()
    if high <= low:
        raise MeasurementError(f"{table.path}: {phase} never switches")
    middle = 0.5 * (low + high)

    starts = wrdata.crossings(table.x, clock, middle, rising=True)
    starts = starts[starts >= after]
    if not len(starts):
        raise MeasurementError(f"{table.path}: {phase} does not rise after {after:g} s")
    ends = wrdata.crossings(table.x, clock, middle, rising=False) - guard
    ends = ends[ends > starts[0]]
    if not len(ends):
        raise MeasurementError(f"{table.path}: {phase} rises at {starts[0] * 1e9:.3f} ns and never falls")
    return starts[0], ends[0]


def step_settling(table, args, after):
    start, end = phase_window(table, args.phase, after, args.guard)

    time = table.x
    inside = (time > start) & (time < end)
    window = np.concatenate([[start], time[inside], [end]])
    values = np.interp(window, time, table.real(args.signal))
    final = values[-1]
    band = args.tol if args.relative is None else args.relative * abs(final - values[0])

    outside = np.flatnonzero(np.abs(values - final) > band)
    if not len(outside):
        raise MeasurementError(f"{args.signal} stays within {band:g} V of its final value "
                               f"from {start * 1e9:.3f} to {end * 1e9:.3f} ns, there is no step")

    # the band edge on the side the signal last came from
    last = outside[-1]
    edge = final + np.copysign(band, values[last] - final)
    settled = window[last] + (edge - values[last]) * (window[last + 1] - window[last]) / (values[last + 1] - values[last])
    return start, end, values[0], final, (settled - start) * 1e9


def measure(args):
    table = wrdata.read(args.file, scale="time")
    table.require(2)

    lines = []
    worst = None
    largest = None
    previous = None
    for after in args.after:
        start, end, initial, final, figure = step_settling(table, args, after)
        if previous is not None and start <= previous:
            raise MeasurementError(f"--after {after:g} finds the phase that an earlier step already measured")
        previous = start
        step = final - initial
        lines.append(f"{args.phase} high from {start * 1e9:.3f} to {end * 1e9:.3f} ns, "
                     f"{args.signal} from {initial:.5f} V to {final:.5f} V, settled in {figure:.3f} ns")
        if args.within and not all(args.within[0] <= level <= args.within[1] for level in (initial, final)):
            lines[-1] += f", outside {args.within[0]:g} to {args.within[1]:g} V and not counted"
            continue
        if args.step is not None and abs(abs(step) - args.step) > args.step_error * args.step:
            raise MeasurementError(f"the step at {start * 1e9:.3f} ns is {step:.5f} V, "
                                   f"more than {args.step_error:.0%} from {args.step:g} V")
        worst = figure if worst is None else max(worst, figure)
        if largest is None or abs(step) > largest[0]:
            largest = (abs(step), figure)

    if worst is None:
        raise MeasurementError(f"no step of {args.signal} lies within {args.within[0]:g} to {args.within[1]:g} V")
    lines.append(wrdata.figure(args.name, largest[1] if args.largest else worst, 3))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--signal", required=True, help="settling column")
    parser.add_argument("--phase", required=True, help="clock phase column")
    parser.add_argument("--after", type=times, default=[0.0],
                        help="earliest rising edge of the phase, in s, a comma-separated list for several steps")
    parser.add_argument("--guard", type=not_negative, default=0.0,
                        help="end the window this long before the phase falls, in s, to keep the edge's own feedthrough out")
    parser.add_argument("--tol", type=positive, default=0.5e-3, help="settling band, in V")
    parser.add_argument("--relative", type=positive,
                        help="settling band as a fraction of each step, in place of --tol")
    parser.add_argument("--largest", action="store_true",
                        help="give the settling time of the largest step rather than the longest")
    parser.add_argument("--name", default="settle_ns", help="name of the figure")
    parser.add_argument("--within", type=span, help="count only steps that start and end in LOW,HIGH, in V")
    parser.add_argument("--step", type=positive, help="size that every step must have, in V")
    parser.add_argument("--step-error", type=positive, default=0.02, help="allowed error of the step size, a fraction")
    return wrdata.run("settle.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
