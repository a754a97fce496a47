#!/usr/bin/env python3
"""Total harmonic distortion of a coherent record of samples."""

import argparse
import sys

import numpy as np

import tones
import wrdata
from wrdata import MeasurementError

HARMONICS = 10


def harmonic_bin(order, cycles, count):
    """FFT bin of a harmonic of a tone with whole cycles in the record, folded about Nyquist."""
    position = (order * cycles) % count
    return min(position, count - position)


def thd(samples, cycles, harmonics=HARMONICS):
    """THD in dB and the spectrum of a record holding exactly `cycles` periods of its tone."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 4:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.isfinite(samples).all():
        raise MeasurementError("the record holds a value that is not a number")
    if cycles < 1 or 2 * cycles >= count:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a tone under half the sample rate")
    bins = [harmonic_bin(order, cycles, count) for order in range(1, harmonics + 1)]
    if len(set(bins)) < len(bins) or 0 in bins:
        raise MeasurementError(f"harmonics up to {harmonics} of {cycles} cycles in {count} samples share a bin")
    # a harmonic at half the sample rate reads with its phase, so its amplitude is unknown
    if 2 * max(bins) == count:
        raise MeasurementError(f"a harmonic of {cycles} cycles in {count} samples falls at half the sample rate")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / count
    fundamental = spectrum[bins[0]]
    if not fundamental > 1e-9 * np.abs(samples).max():
        raise MeasurementError("the record carries no tone at the given number of cycles")
    distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2))
    if distortion == 0:
        raise MeasurementError("the harmonics are exactly zero, below any numerical floor")
    return 20 * np.log10(distortion / fundamental), spectrum


def measure(args):
    table = wrdata.read(args.file, scale="time")
    if args.count < 4:
        raise MeasurementError(f"{args.count} samples are too few for a spectrum")
    instants = tones.sample_instants(table, args.strobe, args.skip, args.count)
    readings = instants + args.hold
    if args.hold >= np.diff(instants).min():
        raise MeasurementError(f"a hold of {args.hold:g} s reaches the next fall of {args.strobe}")
    if readings[-1] > table.x[-1]:
        raise MeasurementError(f"{table.path}: the last sample is read after the record ends")
    lines = []
    for column in args.columns:
        samples = np.interp(readings, table.x, table.real(column))
        value, spectrum = thd(samples, args.cycles)
        name = column.replace("(", "_").replace(")", "").replace(",", "_")
        swing = samples.max() - samples.min()
        lines.append(f"{column}: {swing:.4f} V peak to peak, second harmonic "
                     f"{20 * np.log10(spectrum[harmonic_bin(2, args.cycles, len(samples))] / spectrum[args.cycles]):.1f} dBc")
        lines.append(wrdata.figure(f"thd_{name}_db", value, 2))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file of a transient run")
    parser.add_argument("--columns", required=True, type=lambda text: text.split(","),
                        help="sampled columns, comma-separated")
    parser.add_argument("--strobe", required=True, help="column whose falling edge samples the output")
    parser.add_argument("--hold", type=tones.seconds, default=0.0,
                        help="seconds after each falling edge at which the columns are read")
    parser.add_argument("--skip", type=tones.natural, default=30, help="samples dropped at the start")
    parser.add_argument("--count", type=tones.natural, required=True, help="samples in the coherent record")
    parser.add_argument("--cycles", type=tones.natural, required=True, help="periods of the tone in the record")
    return wrdata.run("thd.py", measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
