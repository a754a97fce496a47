#!/usr/bin/env python3
"""Output noise from .noise densities and kT/C terms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import MeasurementError

BOLTZMANN = 1.380649e-23

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402


def design_gains():
    """Noise gains of the rounded capacitor set, by name, and its unit counts."""
    units, _ = design.choose(design.exact_ratios())
    return dict(design.noise_gains(units), **design.ota_noise_gains(units)), units


def gain_value(text):
    try:
        return float(text)
    except ValueError:
        pass
    gains, _ = design_gains()
    if text not in gains:
        raise argparse.ArgumentTypeError(f"gain {text} is neither a number nor one of {', '.join(gains)}")
    return gains[text]


def term(text):
    name, at, gain = text.rpartition("@")
    if not at or not name:
        raise argparse.ArgumentTypeError(f"{text} is not of the form NAME@GAIN")
    return name, gain_value(gain)


def capacitor(text):
    """CAP@GAIN in farads, or the name of a switched capacitor of the rounded set, counted in units."""
    if "@" not in text:
        gains, units = design_gains()
        if text not in units or text not in gains:
            raise argparse.ArgumentTypeError(f"{text} is not of the form CAP@GAIN nor a switched capacitor")
        return f"{text}, {units[text]} units", units[text], gains[text]
    name, gain = term(text)
    try:
        farads = float(name)
    except ValueError:
        raise argparse.ArgumentTypeError(f"capacitance {name} is not a number in farads") from None
    if not farads > 0:
        raise argparse.ArgumentTypeError(f"capacitance {name} is not positive")
    return f"{farads:g} F", farads, gain


def unit_capacitance(text):
    """The unit's capacitance in farads, a number or a wrdata file whose one column holds it."""
    try:
        farads = float(text)
    except ValueError:
        table = wrdata.read(text)
        if len(table.vectors) != 1:
            raise MeasurementError(f"{text}: one capacitance column was expected, the file has {len(table.vectors)}")
        table.require(1)
        farads = float(np.abs(table.column(table.vectors[0])[0]))
    if not farads > 0:
        raise MeasurementError(f"unit capacitance {text} is not positive")
    return farads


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
        unit = None
        for label, value, gain in args.ktc:
            if label.endswith("units"):
                if args.unit is None:
                    raise MeasurementError(f"{label.split(',')[0]} is counted in units, give --unit")
                if unit is None:
                    unit = unit_capacitance(args.unit)
                    lines.append(f"unit capacitance {unit * 1e15:.2f} fF")
                farads = value * unit
            else:
                farads = value
            power = BOLTZMANN * (celsius + 273.15) / farads * gain ** 2
            total += power
            lines.append(f"kT/C {label} at {celsius:g} C, gain {gain:g}: {np.sqrt(power) * 1e6:.2f} uV rms")

    lines.append(wrdata.figure("noise_uv", np.sqrt(total) * 1e6, 3))
    lines.append("noise_uv is an estimate from .noise and kT/C, not a periodic noise analysis.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--psd", type=term, action="append", default=[], metavar="FILE@GAIN",
                        help="wrdata file of an output noise density in V/sqrt(Hz), and its gain to the output, "
                             "a number or a gain of model/design.py by name (ota2_p1, ota1_p2, ota1_p1)")
    parser.add_argument("--ktc", type=capacitor, action="append", default=[], metavar="CAP@GAIN|NAME",
                        help="sampling capacitance in F and its gain to the output, "
                             "or a switched capacitor of model/design.py by name (C1 to C4)")
    parser.add_argument("--unit", help="unit capacitance in F, or a wrdata file holding it, for --ktc by name")
    parser.add_argument("--temp", help="temperature in degrees C, SIGNOFF_TEMP if not given")
    return wrdata.run("noise.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
