import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import design  # noqa: E402
import model  # noqa: E402
import tones  # noqa: E402

UNITS = {"CA": 24, "CB": 9, "C1": 10, "C2": 13, "C3": 10, "C4": 13}
FCLK = 10e6


def parameters(gain=1e12, gbw=1e15, slew=1e15, gains=None):
    values = {name.lower(): float(count) for name, count in UNITS.items()}
    values.update(vsg=0.7, gbw_hz=gbw, slew_v_per_s=slew, settle_s=48e-9)
    values["gains"] = gains if gains is not None else [gain] * len(model.LEVELS)
    return values


def run(tmp_path, values, samples):
    return model.run_model(tmp_path, "case", values, np.asarray(samples, dtype=float))


def reference(values, samples, gain):
    """The charge equations of both integrators with a constant OTA gain, in floating point."""
    ca, cb, c1, c2, c3, c4 = (values[name] for name in ("ca", "cb", "c1", "c2", "c3", "c4"))
    v1 = vout = vg1 = vg2 = 0.0
    outputs = []
    for sample in samples:
        vout = -(cb * (vg2 - vout) + c2 * v1) / ((cb + c4) + (cb + c2 + c4) / gain)
        vg2 = -vout / gain
        outputs.append(vout)
        v1 = -(ca * (vg1 - v1) + c1 * sample - c3 * vout) / (ca + (ca + c1 + c3) / gain)
        vg1 = -v1 / gain
    return np.array(outputs)


def test_ideal_model_follows_the_designed_response(tmp_path):
    cycles = np.arange(model.TONE_SKIP + model.TONE_COUNT)
    samples = sum(model.TONE_AMPLITUDE * np.sin(2 * np.pi * tone * (cycles + model.INPUT_PHASE) / FCLK)
                  for tone in model.TONES)
    output = run(tmp_path, parameters(), samples)
    fitted = tones.amplitudes((cycles[model.TONE_SKIP:] + model.OUTPUT_PHASE) / FCLK,
                              output[model.TONE_SKIP:], model.TONES)
    ratios = design.ratios_of(UNITS)
    for tone, amplitude in zip(model.TONES, fitted):
        expected = abs(design.gain(**ratios, w=2 * np.pi * tone / FCLK)) / abs(design.gain(**ratios, w=0))
        assert amplitude / model.TONE_AMPLITUDE == pytest.approx(expected, rel=1e-6)


def test_constant_finite_gain_matches_the_charge_equations(tmp_path):
    values = parameters(gain=300.0)
    samples = 0.2 * np.sin(2 * np.pi * np.arange(120) / 17.0) + 0.05
    output = run(tmp_path, values, samples)
    np.testing.assert_allclose(output, reference(values, samples, 300.0), atol=1e-9)
    assert np.abs(output - reference(parameters(), samples, 1e12)).max() > 1e-4


FALLING_DB = (50, 58, 62, 64, 65, 65.5, 66, 66, 66)


def test_flat_gain_gives_no_distortion_and_a_falling_end_does(tmp_path):
    count = round(model.THD_CYCLES * FCLK / model.THD_FREQUENCY)
    cycles = np.arange(model.THD_SKIP + count)
    samples = 0.4 * np.sin(2 * np.pi * model.THD_FREQUENCY * cycles / FCLK)
    flat = run(tmp_path, parameters(gain=1000.0), samples)[model.THD_SKIP:]
    assert model.thd.thd(flat, model.THD_CYCLES)[0] < -150
    falling = [10 ** (db / 20) for db in FALLING_DB]
    bent = run(tmp_path, parameters(gains=falling), samples)[model.THD_SKIP:]
    assert model.thd.thd(bent, model.THD_CYCLES)[0] > -120


def test_static_error_is_the_integral_of_the_inverse_gain(tmp_path):
    # with a dc input x and c1 = c3, c2 = c4, the held charges give
    #   int1: (c1 + c3) e1 = c1 x - c3 y      so  y = x - 2 e1
    #   int2: (c2 + c4) e2 - c4 y = c2 u      so  u = 2 e2 - y
    # where e = -E(v) holds the output at vsg + v, E(v) the integral of dv/A from vsg.
    # A is linear over each 0.1 V of the table, so each interval gives
    #   0.1 ln(A2 / A1) / (A2 - A1)
    # at x = 0.4: u near -0.4 (v1 at 0.3 V, 50 to 65 dB) and y near 0.4 (vout at 1.1 V, 65 to 66 dB)
    #   E(-0.4) = -(1.9266 + 0.9912 + 0.7063 + 0.5953)e-4 = -4.2194e-4
    #   E(+0.4) = (0.5466 + 0.5153 + 0.5012 + 0.5012)e-4 = 2.0643e-4
    # and a few rounds of the two equations settle at y = 0.39916, against 0.39749 from the
    # old reading e = -v / A(v)
    levels = np.asarray(model.LEVELS)
    gains = np.array([10 ** (db / 20) for db in FALLING_DB])

    def integral(v):
        low, high = sorted((0.7, 0.7 + v))
        total = 0.0
        for a_level, b_level, a_gain, b_gain in zip(levels, levels[1:], gains, gains[1:]):
            lo, hi = max(low, a_level), min(high, b_level)
            if hi > lo:
                ga = a_gain + (b_gain - a_gain) * (lo - a_level) / (b_level - a_level)
                gb = a_gain + (b_gain - a_gain) * (hi - a_level) / (b_level - a_level)
                total += (hi - lo) * math.log(gb / ga) / (gb - ga) if gb != ga else (hi - lo) / ga
        return total if v > 0 else -total

    assert integral(-0.4) == pytest.approx(-4.2194e-4, rel=1e-4)
    assert integral(0.4) == pytest.approx(2.0643e-4, rel=1e-4)
    x, y = 0.4, 0.4
    for _ in range(20):
        u = -2 * integral(y) - y
        y = x + 2 * integral(u)
    assert y == pytest.approx(0.39916, abs=1e-5)

    output = run(tmp_path, parameters(gains=list(gains)), [x] * 200)
    assert output[-1] == pytest.approx(y, abs=1e-7)


def test_slewing_moves_the_output_at_the_slew_rate(tmp_path):
    output = np.loadtxt(_raw_run(tmp_path, parameters(slew=1e6), [1.0, 1.0]))
    # v1 after the first p2: the target is -C1/CA, far beyond what 48 ns of slewing reaches
    assert output[1, 1] == pytest.approx(-1e6 * 48e-9, rel=1e-9)


def test_linear_settling_with_the_loop_time_constant(tmp_path):
    gbw = 20e6
    output = np.loadtxt(_raw_run(tmp_path, parameters(gbw=gbw), [0.1, 0.0]))
    feedback = 24 / (24 + 10 + 10)
    tau = 1 / (2 * math.pi * gbw * feedback)
    target = -0.1 * 10 / 24
    assert output[1, 1] == pytest.approx(target * (1 - math.exp(-48e-9 / tau)), rel=1e-9)


def _raw_run(tmp_path, values, samples):
    model.run_model(tmp_path, "raw", values, np.asarray(samples, dtype=float))
    return tmp_path / "raw_out.txt"


def test_slower_slew_is_picked_in_either_order():
    assert model.slowest([[0, 40e6], [1, 30e6]]) == 30e6
    assert model.slowest([[0, 30e6], [1, 40e6]]) == 30e6
    with pytest.raises(model.BenchError):
        model.slowest([[0, 30e6], [1, float("nan")]])


def test_error_sign():
    assert model.error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert model.error_pct(0.99, 1.0) == pytest.approx(-1.0)


def test_garbled_and_missing_figures_fail():
    assert model.echoed("gain 0.30 1660.2\ngain 0.40 2000\n", "gain", 2) == [[0.3, 1660.2], [0.4, 2000.0]]
    with pytest.raises(model.BenchError):
        model.echoed("gain 0.30 nan-ish\n", "gain", 2)
    with pytest.raises(model.BenchError):
        model.echoed("gain 0.30\n", "gain", 2)


def test_missing_environment_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "FCLK", "VSG"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model.BenchError, match="SIGNOFF_NETLIST"):
        model.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_FCLK", "ten megahertz")
    with pytest.raises(model.BenchError, match="not a number"):
        model.environment()


def test_model_refuses_garbled_files(tmp_path):
    model.parameter_file(tmp_path / "good.txt", parameters())
    (tmp_path / "input.txt").write_text("0.1\n0.2\nnot-a-number\n")
    command = [str(model.MODEL), "+parameters=good.txt", "+input=input.txt", "+output=out.txt"]
    assert subprocess.run(command, cwd=tmp_path, capture_output=True).returncode != 0

    (tmp_path / "input.txt").write_text("0.1\n")
    text = (tmp_path / "good.txt").read_text()
    (tmp_path / "short.txt").write_text("\n".join(text.splitlines()[:-1]) + "\n")
    (tmp_path / "unknown.txt").write_text(text + "gbw 1e8\n")
    for name in ("short.txt", "unknown.txt", "absent.txt"):
        command[1] = f"+parameters={name}"
        assert subprocess.run(command, cwd=tmp_path, capture_output=True).returncode != 0
    command[1] = "+parameters=good.txt"
    assert subprocess.run(command, cwd=tmp_path, capture_output=True).returncode == 0


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL", tmp_path / "none")
    with pytest.raises(model.BenchError, match="not built"):
        run(tmp_path, parameters(), [0.0])


def _phases(early_rise, phase_rise, early_fall, cycles=5, period=100e-9):
    """A phase and its early copy as 0 to 1.8 V square waves with 0.2 ns edges."""
    time = np.arange(0, cycles * period, 0.01e-9)
    within = np.mod(time, period)

    def wave(rise, fall):
        return 1.8 * np.clip(np.minimum((within - rise) / 0.2e-9, (fall - within) / 0.2e-9), 0, 1)

    columns = {"time": time, "phase": wave(phase_rise, early_fall + 1e-9), "early": wave(early_rise, early_fall),
               "flat": np.full_like(time, 0.9)}
    return model.wrdata.Table(Path("case.txt"), "time", columns)


def test_settle_window_runs_from_the_later_rise_to_the_early_fall():
    # a rise crosses the middle 0.1 ns after it starts, a fall 0.1 ns before it ends
    table = _phases(early_rise=5e-9, phase_rise=6e-9, early_fall=52e-9)
    assert model.settle_window(table, "phase", "early") == pytest.approx(45.8e-9, abs=0.02e-9)
    table = _phases(early_rise=6e-9, phase_rise=5e-9, early_fall=52e-9)
    assert model.settle_window(table, "phase", "early") == pytest.approx(45.8e-9, abs=0.02e-9)


def test_settle_window_refuses_missing_flat_and_short_records():
    table = _phases(early_rise=5e-9, phase_rise=6e-9, early_fall=52e-9)
    with pytest.raises(model.MeasurementError, match="no column"):
        model.settle_window(table, "phase", "p2e")
    with pytest.raises(model.MeasurementError, match="does not switch"):
        model.settle_window(table, "phase", "flat")
    short = _phases(early_rise=5e-9, phase_rise=6e-9, early_fall=52e-9, cycles=1)
    with pytest.raises(model.MeasurementError, match="fewer than two"):
        model.settle_window(short, "phase", "early")
