#!/usr/bin/env python3
"""Phase and gain margins of return ratios from AC runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import MeasurementError


def stem(path):
    # keep numeric suffixes such as the 0.70 in loop_p1_0.70
    name = Path(path).name
    base, dot, suffix = name.rpartition(".")
    if dot and base and any(character.isalpha() for character in suffix):
        return base
    return name


def margins(path):
    table = wrdata.read(path, scale="frequency")
    table.require(2)
    frequency = table.x
    if frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequencies must be positive for a log scale")
    ratio = table.complex("t")
    if (ratio == 0).any():
        raise MeasurementError(f"{path}: t is zero at {frequency[np.argmax(ratio == 0)]:g} Hz")

    decade = np.log10(frequency)
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # phase margin at every 0 dB crossing
    phase_margins = []
    for rising in (False, True):
        for position in wrdata.crossings(decade, gain, 0.0, rising):
            phase_margins.append((180 + np.interp(position, decade, phase), 10 ** position))
    if not phase_margins:
        raise MeasurementError(f"{path}: |t| never crosses 0 dB ({gain.min():.1f} to {gain.max():.1f} dB)")

    # gain margin at every crossing of -180 deg modulo 360
    gain_margins = []
    for turn in range(math.ceil((phase.min() + 180) / 360), math.floor((phase.max() + 180) / 360) + 1):
        for rising in (False, True):
            for position in wrdata.crossings(decade, phase, -180 + 360 * turn, rising):
                gain_margins.append((-np.interp(position, decade, gain), 10 ** position))

    return sorted(phase_margins, key=lambda item: item[1]), sorted(gain_margins, key=lambda item: item[1])


def worst(items):
    return min(items, key=lambda item: item[0])


def measure(args):
    lines = []
    every_phase_margin = []
    every_gain_margin = []
    for path in args.files:
        phase_margins, gain_margins = margins(path)
        every_phase_margin += phase_margins
        every_gain_margin += gain_margins

        margin, frequency = worst(phase_margins)
        line = f"{stem(path)}: pm {margin:.1f} deg at {frequency / 1e6:.4g} MHz"
        if len(phase_margins) > 1:
            line += f" (least of {len(phase_margins)} crossings)"
        if gain_margins:
            margin, frequency = worst(gain_margins)
            line += f", gm {margin:.1f} dB at {frequency / 1e6:.4g} MHz"
        else:
            line += ", no phase crossing"
        lines.append(line)

    margin, frequency = worst(every_phase_margin)
    lines.append(wrdata.figure("pm_deg", margin, 3))
    lines.append(wrdata.figure("fc_mhz", frequency / 1e6, 4))
    if every_gain_margin:
        lines.append(wrdata.figure("gm_db", worst(every_gain_margin)[0], 3))
    else:
        lines.append("No gain margin: the phase crosses -180 deg in none of the files.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files of frequency and the complex return ratio t")
    return wrdata.run("loopgain.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
