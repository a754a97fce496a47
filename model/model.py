#!/usr/bin/env python3
"""Command bench of the real-number model: OTA and capacitor simulations, the model's THD and
-3 dB frequency, and a short transistor record of the whole filter for comparison."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))
import design  # noqa: E402
import thd  # noqa: E402
import tones  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

MODEL = ROOT / "build" / "model" / "digbiquad"
LEVELS = [round(0.30 + 0.10 * index, 2) for index in range(9)]
SLEW_STEP = 0.2
SLEW_FROM, SLEW_TO = 0.45, 0.95

TONES = [200e3, 800e3, 1000e3, 1200e3]
TONE_AMPLITUDE = 0.04
TONE_SKIP, TONE_COUNT = 30, 50

THD_FREQUENCY = 200e3
THD_SWING = 0.8
THD_CYCLES = 10
THD_SKIP = 200

# int1 samples vin at the end of p2 and the adc samples vout at the end of p1
INPUT_PHASE = 0.98
OUTPUT_PHASE = 0.49
# each integrator's phase and its early copy, which opens the plate switch and ends the transfer
PHASES = {"int2": ("p1", "strobe"), "int1": ("p2", "p2e")}

NAMES = ("CA", "CB", "C1", "C2", "C3", "C4")


class BenchError(Exception):
    pass


def environment():
    values = {}
    for name in ("HEADER", "NETLIST", "DIR", "FCLK", "VSG"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise BenchError(f"SIGNOFF_{name} must be set")
        values[name.lower()] = value
    values["dir"] = Path(values["dir"])
    for name in ("fclk", "vsg"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number: {values[name]}") from None
    return values


def spice(folder, name, text):
    """Runs a deck in the bench folder and returns what ngspice printed."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode or re.search(r"^Error|^ERROR|simulation\(s\) aborted", output, re.M):
        raise BenchError(f"the {name} simulation failed; see {folder / (name + '.log')}")
    return output


def circuit(path):
    """A bench deck without its title, parameter line, includes and control block."""
    text = path.read_text().split("\n", 1)[1]
    if ".control" in text:
        text = text[:text.index(".control")]
    text = re.sub(r"^\.include .*$", "", text, flags=re.M)
    text = re.sub(r"^\.param vdd=.*$", "", text, flags=re.M)
    return text.replace("\n.end\n", "\n")


def top_level():
    """The filter's own subcircuits; the cells come from the netlist under test."""
    return re.sub(r"^\.include .*$", "", (ROOT / "ip" / "digbiquad.spice").read_text(), flags=re.M)


def includes(env):
    return [f".include {env['header']}", f".include {env['netlist']}"]


def echoed(output, tag, fields):
    rows = re.findall(rf"^{tag} (.+)$", output, re.M)
    parsed = []
    for row in rows:
        parts = row.split()
        if len(parts) != fields:
            raise BenchError(f"unread line: {tag} {row}")
        try:
            parsed.append([float(part) for part in parts])
        except ValueError:
            raise BenchError(f"unread line: {tag} {row}") from None
    return parsed


def ota(env):
    """Gain against output level, unity-gain frequency and slew rate, on int2's p1 load."""
    text = circuit(ROOT / "bench" / "ota_ac.sp")
    step = "vinp inp_source 0 dc {vcm} ac 1 pulse({vcm} {vcm+step} 10n 0.2n 0.2n 1u 2u)"
    text, found = re.subn(r"^vinp inp_source 0 dc \{vcm\} ac 1$", step, text, flags=re.M)
    if found != 1:
        raise BenchError("bench/ota_ac.sp has no input source of the expected form")
    lines = ["model bench: ota gain, bandwidth and slew", *includes(env), ".param step=0", text,
             ".control", "set num_threads=1",
             "ac dec 20 1 10e9",
             "let gain = db(v(vout)/(v(inp)-v(inn)))",
             "let k = 0",
             "while gain[k] > 0", "  let k = k + 1", "end",
             "let f1 = real(frequency[k-1])", "let f2 = real(frequency[k])",
             "let ugbw_hz = f1*exp(ln(f2/f1)*gain[k-1]/(gain[k-1]-gain[k]))",
             "echo ugbw $&ugbw_hz",
             f"foreach level {' '.join(f'{level:.2f}' for level in LEVELS)}",
             "  alterparam level=$level", "  reset", "  ac lin 1 1 1",
             "  let gain_vv = mag(v(vout)/(v(inp)-v(inn)))",
             "  echo gain $level $&gain_vv",
             "end"]
    for index, (name, level, sign, first, second) in enumerate((("rise", 0.30, 1, SLEW_FROM, SLEW_TO),
                                                                ("fall", 1.10, -1, SLEW_TO, SLEW_FROM))):
        lines += [f"alterparam level={level:.2f}", f"alterparam step={sign * SLEW_STEP}", "reset",
                  "tran 0.05n 300n",
                  f"meas tran {name}_start when v(vout)={first} {name}=1",
                  f"meas tran {name}_end when v(vout)={second} {name}=1",
                  f"let {name}_rate = {abs(SLEW_TO - SLEW_FROM)} / ({name}_end - {name}_start)",
                  f"echo slew {index} $&{name}_rate"]
    lines += [".endc", ".end", ""]
    output = spice(env["dir"], "model_ota", "\n".join(lines))

    ugbw = echoed(output, "ugbw", 1)
    gains = echoed(output, "gain", 2)
    slews = echoed(output, "slew", 2)
    if len(ugbw) != 1 or len(gains) != len(LEVELS) or len(slews) != 2:
        raise BenchError("the ota simulation printed too few figures; see model_ota.log")
    levels = [level for level, _ in gains]
    if levels != LEVELS:
        raise BenchError(f"gains were read at {levels}, not at {LEVELS}")
    return {"gbw_hz": ugbw[0][0], "gains": [gain for _, gain in gains], "slew_v_per_s": slowest(slews)}


def slowest(slews):
    """The lower of the rising and falling slew rates."""
    rates = [rate for _, rate in slews]
    if not all(rate > 0 and math.isfinite(rate) for rate in rates):
        raise BenchError(f"a slew rate is not a positive number: {rates}")
    return min(rates)


def capacitors(env):
    """Plate-to-plate capacitance of each array of the caps cell under test, at 1 MHz."""
    lines = ["model bench: capacitor values", *includes(env),
             "xcaps 0 " + " ".join(f"t{name.lower()} b{name.lower()}" for name in NAMES) + " caps"]
    for name in NAMES:
        low = name.lower()
        lines += [f"vt{low} t{low} 0 dc 0 ac 1", f"vb{low} b{low} 0 dc 0"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in NAMES:
        low = name.lower()
        lines += [f"let c_{low} = abs(imag(i(vb{low}))) / (2 * pi * 1e6)", f"echo cap {NAMES.index(name)} $&c_{low}"]
    lines += [".endc", ".end", ""]
    output = spice(env["dir"], "model_caps", "\n".join(lines))
    values = echoed(output, "cap", 2)
    if len(values) != len(NAMES):
        raise BenchError("the capacitor simulation printed too few values; see model_caps.log")
    caps = {NAMES[int(index)]: value for index, value in values}
    if not all(value > 0 for value in caps.values()):
        raise BenchError(f"a capacitor reads zero or less: {caps}")
    return caps


def settle_window(table, phase, early):
    """Mean time from the later rise of a phase and its early copy to the early copy's fall."""
    columns = [table.real(phase), table.real(early)]
    levels = [(column.min() + column.max()) / 2 for column in columns]
    if not all(column.max() - column.min() > 0.5 for column in columns):
        raise MeasurementError(f"{table.path}: {phase} or {early} does not switch")
    rises = [wrdata.crossings(table.x, column, level, rising=True) for column, level in zip(columns, levels)]
    falls = wrdata.crossings(table.x, columns[1], levels[1], rising=False)
    windows = []
    for start in rises[1]:
        other = rises[0][np.abs(rises[0] - start) < 10e-9]
        end = falls[falls > start]
        if len(other) == 1 and len(end):
            windows.append(end[0] - max(start, other[0]))
    if len(windows) < 2:
        raise MeasurementError(f"{table.path}: fewer than two whole phases of {phase}")
    return float(np.mean(windows))


def transistor_tones(env):
    text = (ROOT / "bench" / "tones.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.param vdd=.*$", "", body, flags=re.M)
    body = body.replace(".include ../ip/digbiquad.spice", "\n".join(includes(env)) + "\n" + top_level())
    body = body.replace(".include adc.spice", f".include {ROOT / 'bench' / 'adc.spice'}")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    spice(env["dir"], "model_tones", title + "\n" + body)
    table = wrdata.read(env["dir"] / "tones.txt", scale="time")
    instants = tones.sample_instants(table, "strobe", TONE_SKIP, TONE_COUNT)
    source = tones.amplitudes(instants, np.interp(instants, table.x, table.real("input")), TONES)
    output = tones.amplitudes(instants, np.interp(instants, table.x, table.real("output")), TONES)
    gains = [20 * np.log10(passed / given) for passed, given in zip(output, source)]
    windows = {name: settle_window(table, *columns) for name, columns in PHASES.items()}
    return gains, windows


def parameter_file(path, parameters):
    lines = [f"{name} {parameters[name]:.9g}" for name in
             ("ca", "cb", "c1", "c2", "c3", "c4", "vsg", "gbw_hz", "slew_v_per_s", "settle_s")]
    lines += [f"gain {level:.2f} {gain:.9g}" for level, gain in zip(LEVELS, parameters["gains"])]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, name, parameters, samples):
    """Output samples of the model for a record of input samples."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is not built; run make model")
    parameter_file(folder / "model_parameters.txt", parameters)
    np.savetxt(folder / f"{name}_in.txt", samples, fmt="%.12e")
    command = [str(MODEL), "+parameters=model_parameters.txt", f"+input={name}_in.txt", f"+output={name}_out.txt"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"the model failed on {name}; see {folder / (name + '.log')}")
    try:
        output = np.loadtxt(folder / f"{name}_out.txt", ndmin=2)
    except ValueError as error:
        raise BenchError(f"{name}_out.txt cannot be read: {error}") from None
    if output.shape != (len(samples), 2) or not np.isfinite(output).all():
        raise BenchError(f"the model wrote {output.shape[0]} rows for {len(samples)} inputs, or a non-number")
    return output[:, 0]


def model_tones(folder, parameters, fclk):
    cycles = np.arange(TONE_SKIP + TONE_COUNT)
    inputs = sum(TONE_AMPLITUDE * np.sin(2 * np.pi * tone * (cycles + INPUT_PHASE) / fclk) for tone in TONES)
    output = run_model(folder, "model_tones", parameters, inputs)
    instants = (cycles[TONE_SKIP:] + OUTPUT_PHASE) / fclk
    amplitudes = tones.amplitudes(instants, output[TONE_SKIP:], TONES)
    return [20 * np.log10(amplitude / TONE_AMPLITUDE) for amplitude in amplitudes]


def model_thd(folder, parameters, fclk, ratios):
    count = round(THD_CYCLES * fclk / THD_FREQUENCY)
    if abs(count * THD_FREQUENCY / fclk - THD_CYCLES) > 1e-9:
        raise BenchError(f"{THD_FREQUENCY:g} Hz has no whole number of samples at {fclk:g} Hz")
    passband = abs(design.gain(**ratios, w=2 * np.pi * THD_FREQUENCY / fclk)) / abs(design.gain(**ratios, w=0))
    amplitude = THD_SWING / 2 / passband
    cycles = np.arange(THD_SKIP + count)
    inputs = amplitude * np.sin(2 * np.pi * THD_FREQUENCY * (cycles + INPUT_PHASE) / fclk)
    output = run_model(folder, "model_thd", parameters, inputs)[THD_SKIP:]
    value, spectrum = thd.thd(output, THD_CYCLES)
    frequencies = np.arange(len(spectrum)) * fclk / count
    with open(folder / "model_thd_spectrum.txt", "w") as handle:
        handle.write("frequency_hz amplitude_v\n")
        for frequency, magnitude in zip(frequencies, spectrum):
            handle.write(f"{frequency:.6e} {magnitude:.6e}\n")
    return value, output.max() - output.min()


def error_pct(model_f3db, transistor_f3db):
    return (model_f3db / transistor_f3db - 1) * 100


def main():
    try:
        env = environment()
        fclk = env["fclk"]
        caps = capacitors(env)
        amplifier = ota(env)
        transistor_gains, windows = transistor_tones(env)
        parameters = {"ca": caps["CA"] * 1e15, "cb": caps["CB"] * 1e15, "c1": caps["C1"] * 1e15,
                      "c2": caps["C2"] * 1e15, "c3": caps["C3"] * 1e15, "c4": caps["C4"] * 1e15,
                      "vsg": env["vsg"], "settle_s": min(windows.values()), **amplifier}
        ratios = {"a": caps["C1"] / caps["CA"], "b": caps["C3"] / caps["CA"],
                  "c": caps["C2"] / caps["CB"], "e": caps["C4"] / caps["CB"]}
        model_gains = model_tones(env["dir"], parameters, fclk)
        thd_db, swing = model_thd(env["dir"], parameters, fclk, ratios)
        model_f3db = tones.corner(TONES, model_gains)
        transistor_f3db = tones.corner(TONES, transistor_gains)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(wrdata.figure(f"{name.lower()}_ff", caps[name] * 1e15, 2))
    print(wrdata.figure("gbw_mhz", amplifier["gbw_hz"] / 1e6, 2))
    print(wrdata.figure("slew_v_per_us", amplifier["slew_v_per_s"] / 1e6, 1))
    for name, window in windows.items():
        print(wrdata.figure(f"window_{name}_ns", window * 1e9, 2))
    print(wrdata.figure("settle_window_ns", parameters["settle_s"] * 1e9, 2))
    for level, gain in zip(LEVELS, amplifier["gains"]):
        print(wrdata.figure(f"gain_db_at_{round(level * 100):03d}", 20 * math.log10(gain), 2))
    for tone, model_gain, transistor_gain in zip(TONES, model_gains, transistor_gains):
        print(f"tone {tone / 1e3:g} kHz: model {model_gain:.4f} dB, transistors {transistor_gain:.4f} dB")
    print(wrdata.figure("swing_v", swing, 4))
    print(wrdata.figure("thd_db", thd_db, 2))
    print(wrdata.figure("f3db_mhz", model_f3db / 1e6, 5))
    print(wrdata.figure("transistor_f3db_mhz", transistor_f3db / 1e6, 5))
    print(wrdata.figure("f3db_error_pct", error_pct(model_f3db, transistor_f3db), 3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
