#!/usr/bin/env python3
"""Output noise from .noise densities and kT/C terms."""

import argparse
import os
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError

BOLTZMANN = 1.380649e-23


def term(text):
    name, at, gain = text.rpartition("@")
    if not at or not name:
        raise argparse.ArgumentTypeError(f"{text} is not of the form NAME@GAIN")
    try:
        return name, float(gain)
    except ValueError:
        raise argparse.ArgumentTypeError(f"gain {gain} is not a number") from None


def capacitor(text):
    name, gain = term(text)
    try:
        farads = float(name)
    except ValueError:
        raise argparse.ArgumentTypeError(f"capacitance {name} is not a number in farads") from None
    if not farads > 0:
        raise argparse.ArgumentTypeError(f"capacitance {name} is not positive")
    return farads, gain


def density_power(path):
    table = wrdata.read(path, scale="frequency")
    if len(table.vectors) != 1:
        raise MeasurementError(f"{path}: one noise column was expected, the file has {len(table.vectors)}")
    table.require(2)
    density = table.real(table.vectors[0])
    square = density ** 2
    return float(np.sum(0.5 * (square[1:] + square[:-1]) * np.diff(table.x)))


def temperature(args):
    text = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasurementError("no temperature, give --temp or set SIGNOFF_TEMP")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasurementError(f"temperature {text} is not a number in degrees C") from None
    if not celsius > -273.15:
        raise MeasurementError(f"temperature {text} C is below absolute zero")
    return celsius


def measure(args):
    if not args.psd and not args.ktc:
        raise MeasurementError("nothing to add, give --psd or --ktc")

    lines = []
    total = 0.0
    for path, gain in args.psd:
        power = density_power(path) * gain ** 2
        total += power
        lines.append(f"density {path}, gain {gain:g}: {np.sqrt(power) * 1e6:.2f} uV rms")

    if args.ktc:
        celsius = temperature(args)
        for farads, gain in args.ktc:
            power = BOLTZMANN * (celsius + 273.15) / farads * gain ** 2
            total += power
            lines.append(f"kT/C {farads:g} F at {celsius:g} C, gain {gain:g}: {np.sqrt(power) * 1e6:.2f} uV rms")

    lines.append(wrdata.figure("noise_uv", np.sqrt(total) * 1e6, 3))
    lines.append("noise_uv is an estimate from .noise and kT/C, not a periodic noise analysis.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--psd", type=term, action="append", default=[], metavar="FILE@GAIN",
                        help="wrdata file of an output noise density in V/sqrt(Hz), and its gain to the output")
    parser.add_argument("--ktc", type=capacitor, action="append", default=[], metavar="CAP@GAIN",
                        help="sampling capacitance in F, and its gain to the output")
    parser.add_argument("--temp", help="temperature in degrees C, SIGNOFF_TEMP if not given")
    return wrdata.run("noise.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
