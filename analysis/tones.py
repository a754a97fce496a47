#!/usr/bin/env python3
"""Tone gains and -3 dB frequency of a sampled filter output."""

import argparse
import sys

import numpy as np

import wrdata
from wrdata import MeasurementError


def tone_list(text):
    try:
        tones = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of frequencies in Hz: {text}") from None
    if len(tones) < 2:
        raise argparse.ArgumentTypeError("at least two tones are needed")
    if min(tones) <= 0 or not np.isfinite(tones).all():
        raise argparse.ArgumentTypeError("every tone must be a positive frequency")
    if len(set(tones)) < len(tones):
        raise argparse.ArgumentTypeError("a tone is listed twice")
    return sorted(tones)


def natural(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def figure_name(text):
    if not text.isidentifier():
        raise argparse.ArgumentTypeError(f"not a figure name: {text}")
    return text


def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time in seconds: {text}") from None
    if not np.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a time of zero or more seconds")
    return value


def sample_instants(table, strobe, skip, count):
    values = table.real(strobe)
    low, high = values.min(), values.max()
    if high <= low:
        raise MeasurementError(f"{table.path}: {strobe} never switches")
    instants = wrdata.crossings(table.x, values, 0.5 * (low + high), rising=False)
    if len(instants) < skip + count:
        raise MeasurementError(f"{table.path}: {strobe} falls {len(instants)} times, "
                               f"{skip + count} samples are needed")
    return instants[skip:skip + count]


def amplitudes(instants, samples, tones):
    phase = 2 * np.pi * np.outer(instants, tones)
    basis = np.hstack([np.cos(phase), np.sin(phase), np.ones((len(instants), 1))])
    if np.linalg.cond(basis) > 1e6:
        raise MeasurementError("the tones cannot be told apart at these sample instants")
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return np.hypot(coefficients[:len(tones)], coefficients[len(tones):2 * len(tones)])


def corner(tones, gains):
    target = gains[0] - 3
    for index in range(1, len(tones)):
        if gains[index] < target:
            f0, f1 = tones[index - 1], tones[index]
            g0, g1 = gains[index - 1], gains[index]
            return f0 + (target - g0) * (f1 - f0) / (g1 - g0)
    least = int(np.argmin(gains))
    raise MeasurementError(f"no pair of tones brackets {target:.3f} dB, 3 dB below the first tone "
                           f"(least gain {gains[least]:.3f} dB at {tones[least] / 1e3:g} kHz)")


def measure(args):
    table = wrdata.read(args.file, scale="time")
    instants = sample_instants(table, args.strobe, args.skip, args.count)
    if len(instants) < 2 * len(args.tones) + 1:
        raise MeasurementError(f"{len(instants)} samples cannot fit {len(args.tones)} tones and an offset")

    # output held after each edge
    time = table.x
    readings = instants + args.hold
    if args.hold >= np.diff(instants).min():
        raise MeasurementError(f"a hold of {args.hold:g} s reaches the next fall of {args.strobe}")
    if readings[-1] > time[-1]:
        raise MeasurementError(f"{table.path}: the last sample is read at {readings[-1]:g} s, "
                               f"after the record ends at {time[-1]:g} s")

    source = amplitudes(instants, np.interp(instants, time, table.real(args.input)), args.tones)
    output = amplitudes(instants, np.interp(readings, time, table.real(args.output)), args.tones)

    gains = []
    for tone, given, passed in zip(args.tones, source, output):
        if given < 1e-6 * source.max():
            raise MeasurementError(f"{args.input} carries no tone at {tone / 1e3:g} kHz")
        # below -180 dB the fit returns rounding noise, not a gain
        if not passed > 1e-9 * given:
            raise MeasurementError(f"{args.output} carries no tone at {tone / 1e3:g} kHz")
        gains.append(20 * np.log10(passed / given))

    if args.rejection:
        rejections = [-gain for gain in gains]
        lines = [wrdata.figure(f"{args.rejection}_{tone / 1e3:g}khz_db".replace(".", "p"), rejection, 2)
                 for tone, rejection in zip(args.tones, rejections)]
        lines.append(wrdata.figure(f"{args.rejection}_db", min(rejections), 2))
        return lines

    f3db = corner(args.tones, gains)
    lines = [f"tone {tone / 1e3:g} kHz: gain {gain:.4f} dB" for tone, gain in zip(args.tones, gains)]
    lines.append(wrdata.figure("passband_db", gains[0], 4))
    lines.append(wrdata.figure("f3db_mhz", f3db / 1e6, 5))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--input", required=True, help="source column")
    parser.add_argument("--output", required=True, help="sampled output column")
    parser.add_argument("--strobe", required=True, help="column whose falling edge samples the output")
    parser.add_argument("--hold", type=seconds, default=0.0,
                        help="seconds after each falling edge at which the output is read")
    parser.add_argument("--tones", required=True, type=tone_list, help="tone frequencies in Hz, comma-separated")
    parser.add_argument("--rejection", type=figure_name, metavar="NAME",
                        help="print each tone's rejection, the input over the output amplitude in dB, as "
                             "NAME_<kHz>khz_db and the least as NAME_db, in place of the gain and corner")
    parser.add_argument("--skip", type=natural, default=20, help="samples dropped at the start")
    parser.add_argument("--count", type=natural, default=200, help="samples fitted")
    return wrdata.run("tones.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
