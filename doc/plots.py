#!/usr/bin/env python3
"""Datasheet plots from a recorded signoff run folder."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))
import design  # noqa: E402
import loopgain  # noqa: E402
import noise  # noqa: E402
import settle  # noqa: E402
import tones  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FCLK = 10e6

TONES = [100e3, 900e3, 1000e3, 1100e3]
TONE_SKIP, TONE_COUNT, TONE_HOLD = 30, 100, 5e-9

SETTLE_CORNER = "ss_hot"
SETTLE_STARTS = [1.98e-6, 3.58e-6, 5.18e-6, 6.78e-6]
SETTLE_GUARD = 0.5e-9
SETTLE_TOL = 0.5e-3
SETTLE_VIEW = 5e-3

LOOP_CORNERS = ["tt", "ss_hot", "ff_hot"]
LOOP_LEVEL = "0.70"

NOISE_CORNERS = ["tt", "ff_hot"]
NOISE_RUNS = [("noise_int2.txt", "ota2_p1", "int2, p1"),
              ("noise_int1.txt", "ota1_p2", "int1, p2"),
              ("noise_hold.txt", "ota1_p1", "int1 holding, p1")]

OFFSET_LIMIT_MV = 20
THD_FLOOR_DBC = -160

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


class PlotError(Exception):
    pass


def read_figure(path, name):
    """The one `name = number` line of a log."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    lines = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M)
    if len(lines) != 1:
        raise PlotError(f"{path}: {len(lines)} lines of {name}, one was expected")
    if not wrdata.NUMBER.fullmatch(lines[0]):
        raise PlotError(f"{path}: {name} = {lines[0]} is not a number")
    value = float(lines[0])
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {lines[0]} is not finite")
    return value


def folder(run, bench, corner):
    path = run / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no such folder")
    return path


# filter response

def tone_gains(path):
    table = wrdata.read(path, scale="time")
    instants = tones.sample_instants(table, "strobe", TONE_SKIP, TONE_COUNT)
    readings = instants + TONE_HOLD
    if readings[-1] > table.x[-1]:
        raise MeasurementError(f"{path}: the last sample is read after the record ends")
    if TONE_HOLD >= np.diff(instants).min():
        raise MeasurementError(f"{path}: a hold of {TONE_HOLD:g} s reaches the next fall of the strobe")
    source = tones.amplitudes(instants, np.interp(instants, table.x, table.real("input")), TONES)
    output = tones.amplitudes(instants, np.interp(readings, table.x, table.real("output")), TONES)
    if (source < 1e-6 * source.max()).any() or not (output > 1e-9 * source).all():
        raise MeasurementError(f"{path}: a tone is missing from the input or output")
    return 20 * np.log10(output / source)


def read_response(run):
    return {corner: tone_gains(folder(run, "filter", corner) / "filter.txt") for corner in CORNERS}


def draw_response(figure, gains):
    axes = figure.add_subplot()
    units, _ = design.choose(design.exact_ratios())
    ratios = design.ratios_of(units)
    frequency = np.logspace(4, math.log10(FCLK / 2), 400)
    reference = abs(design.gain(**ratios, w=0))
    ideal = [abs(design.gain(**ratios, w=2 * math.pi * value / FCLK)) / reference for value in frequency]
    ideal_db = 20 * np.log10(ideal)
    zoom = axes.inset_axes([0.53, 0.1, 0.23, 0.45])
    for panel in (axes, zoom):
        panel.plot(frequency, ideal_db, color="0.4", label="ideal |H(z)|")
        for (corner, values), marker in zip(gains.items(), "os^vD"):
            panel.plot(TONES, values, marker, linestyle="none", fillstyle="none", label=corner)
        panel.axhline(-3, color="0.7", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-25, 3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(loc="lower left", fontsize="small")

    # passband corner, linear in MHz
    zoom.set_xlim(0.85e6, 1.15e6)
    zoom.set_ylim(-4.5, -1.5)
    zoom.set_xticks([0.9e6, 1.0e6, 1.1e6], ["0.9", "1.0", "1.1 MHz"])
    zoom.tick_params(labelsize="small")


# settling

def read_settling(run):
    path = folder(run, "settle", SETTLE_CORNER) / "settle.txt"
    table = wrdata.read(path, scale="time")
    options = argparse.Namespace(phase="phase", signal="output", guard=SETTLE_GUARD, tol=SETTLE_TOL, relative=None)
    steps = []
    for after in SETTLE_STARTS:
        start, end, initial, final, settled_ns = settle.step_settling(table, options, after)
        inside = (table.x >= start) & (table.x <= end)
        steps.append({"time": table.x[inside] - start, "error": table.real("output")[inside] - final,
                      "initial": initial, "final": final, "settled_ns": settled_ns})
    return steps


def draw_settling(figure, steps):
    axes = figure.add_subplot()
    for step in steps:
        label = f"{step['initial']:.2f} to {step['final']:.2f} V, {step['settled_ns']:.1f} ns"
        line, = axes.plot(step["time"] * 1e9, step["error"] * 1e3, label=label)
        settled = np.interp(step["settled_ns"] * 1e-9, step["time"], step["error"])
        axes.plot(step["settled_ns"], settled * 1e3, "o", color=line.get_color(), markersize=4)
    band = SETTLE_TOL * 1e3
    axes.axhspan(-band, band, color="0.85", label="0.1 % of 0.5 V")
    axes.set_xlim(0, max(step["time"][-1] for step in steps) * 1e9)
    axes.set_ylim(-SETTLE_VIEW * 1e3, SETTLE_VIEW * 1e3)
    axes.set_xlabel("Time from the start of p1 (ns)")
    axes.set_ylabel("Output minus final value (mV)")
    axes.legend(loc="lower right", title=SETTLE_CORNER, fontsize="small")


# loop gain

def loop_ratio(path):
    table = wrdata.read(path, scale="frequency")
    ratio = table.complex("t")
    phase_margins, _ = loopgain.margins(path)
    return {"frequency": table.x, "gain": 20 * np.log10(np.abs(ratio)),
            "phase": np.degrees(np.unwrap(np.angle(ratio))), "margin": loopgain.worst(phase_margins)[0]}


def read_loop(run):
    curves = []
    for corner in LOOP_CORNERS:
        for phase in ("p1", "p2"):
            path = folder(run, "loop_out", corner) / f"loop_{phase}_{LOOP_LEVEL}.txt"
            curves.append((corner, phase, loop_ratio(path)))
    return curves


def draw_loop(figure, curves):
    gain_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    colors = dict(zip(LOOP_CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for corner, phase, curve in curves:
        style = {"color": colors[corner], "linestyle": "-" if phase == "p1" else "--"}
        label = f"{corner} {phase}, PM {curve['margin']:.1f} deg"
        gain_axes.semilogx(curve["frequency"], curve["gain"], label=label, **style)
        phase_axes.semilogx(curve["frequency"], curve["phase"], **style)
    gain_axes.axhline(0, color="0.6", linewidth=0.8)
    phase_axes.axhline(-180, color="0.6", linewidth=0.8)
    gain_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    handles, labels = gain_axes.get_legend_handles_labels()
    phase_axes.legend(handles, labels, loc="lower left", fontsize="x-small", ncol=2)


# noise

def read_noise(run):
    gains, _ = noise.design_gains()
    curves = []
    for corner in NOISE_CORNERS:
        for name, gain, label in NOISE_RUNS:
            table = wrdata.read(folder(run, "noise", corner) / name, scale="frequency")
            if len(table.vectors) != 1:
                raise MeasurementError(f"{table.path}: one noise column was expected")
            density = table.real(table.vectors[0]) * gains[gain]
            curves.append((corner, f"{label}, gain {gains[gain]:.3f}", table.x, density))
    return curves


def draw_noise(figure, curves):
    axes = figure.add_subplot()
    colors = {}
    cycle = iter(plt.rcParams["axes.prop_cycle"].by_key()["color"])
    for corner, label, frequency, density in curves:
        color = colors.setdefault(label, next(cycle))
        linestyle = "-" if corner == NOISE_CORNERS[0] else "--"
        axes.loglog(frequency, density, color=color, linestyle=linestyle, label=f"{corner}, {label}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise density (V/sqrt(Hz))")
    axes.legend(loc="lower left", fontsize="small")


# offset

def read_offset(run):
    base = run / "spec" / "offset"
    samples = sorted((path for path in base.glob("tt_sample_*") if re.fullmatch(r"tt_sample_\d+", path.name)),
                     key=lambda path: int(path.name.rpartition("_")[2]))
    if len(samples) < 2:
        raise PlotError(f"{base}: {len(samples)} mismatch samples, at least two are needed")
    return np.array([read_figure(sample / "run.log", "offset_mv") for sample in samples])


def draw_offset(figure, offsets):
    axes = figure.add_subplot()
    mean = offsets.mean()
    sigma = offsets.std(ddof=1)
    edges = np.arange(-OFFSET_LIMIT_MV - 2, OFFSET_LIMIT_MV + 3, 1.0)
    axes.hist(offsets, bins=edges, color="0.6", edgecolor="0.3", label=f"{len(offsets)} samples")
    axes.axvline(mean, color="C0", label=f"mean {mean:+.1f} mV")
    for sign in (-1, 1):
        axes.axvline(mean + sign * 3 * sigma, color="C0", linestyle="--",
                     label=f"mean ± 3 sigma ({3 * sigma:.1f} mV)" if sign < 0 else None)
        axes.axvline(sign * OFFSET_LIMIT_MV, color="C3", label=f"limit ±{OFFSET_LIMIT_MV} mV" if sign < 0 else None)
    axes.set_xlim(edges[0], edges[-1])
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.legend(loc="upper left", fontsize="small")


# model spectrum

def read_spectrum(run):
    worst = None
    for corner in CORNERS:
        base = folder(run, "model", corner)
        value = read_figure(base / "command.log", "thd_db")
        if worst is None or value > worst[1]:
            worst = (corner, value, base / "model_thd_spectrum.txt")
    corner, value, path = worst
    table = wrdata.read(path, scale="frequency_hz")
    amplitude = table.real("amplitude_v")
    fundamental = int(np.argmax(amplitude))
    if amplitude[fundamental] <= 0:
        raise MeasurementError(f"{path}: the spectrum is empty")
    relative = 20 * np.log10(np.maximum(amplitude / amplitude[fundamental], 10 ** (THD_FLOOR_DBC / 20)))
    return {"corner": corner, "thd_db": value, "frequency": table.x, "dbc": relative}


def draw_spectrum(figure, spectrum):
    axes = figure.add_subplot()
    label = f"model at {spectrum['corner']}, THD {spectrum['thd_db']:.1f} dB"
    axes.vlines(spectrum["frequency"] / 1e6, THD_FLOOR_DBC, spectrum["dbc"], color="C0", label=label)
    axes.set_xlim(0, spectrum["frequency"][-1] / 1e6)
    axes.set_ylim(THD_FLOOR_DBC, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Amplitude (dBc)")
    axes.legend(loc="upper right")


PLOTS = [
    ("response.png", read_response, draw_response),
    ("settling.png", read_settling, draw_settling),
    ("loop_gain.png", read_loop, draw_loop),
    ("noise.png", read_noise, draw_noise),
    ("offset.png", read_offset, draw_offset),
    ("thd_spectrum.png", read_spectrum, draw_spectrum),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run, such as build/signoff/digbiquad")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    # read every file before drawing to leave the old pictures whole when one is missing
    try:
        if not args.run.is_dir():
            raise PlotError(f"{args.run}: no such folder")
        data = [(name, reader(args.run), draw) for name, reader, draw in PLOTS]
    except (PlotError, MeasurementError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, values, draw in data:
        figure = plt.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
        draw(figure, values)
        for axes in figure.axes:
            axes.grid(True, color="0.9")
            axes.set_axisbelow(True)
        figure.tight_layout()
        path = args.out / name
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
