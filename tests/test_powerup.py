import numpy as np
import pytest

import powerup
from support import figures, run, write

PERIOD = 100e-9
RAMP = 1e-6
VDD = 1.8
FINAL = 8e-3
TOLERANCE = 5e-3
SAMPLE = 41.8e-9


def supply(time):
    return VDD * np.clip(time / RAMP, 0, 1)


def strobe(time):
    """Rises through 95% of the supply at SAMPLE into every period."""
    within = np.mod(time, PERIOD)
    return supply(time) * np.interp(within, [0, 38e-9, 42e-9, 90e-9, 92e-9, PERIOD], [0, 0, 1, 1, 0, 0])


def instants(stop):
    return np.arange(0, stop, PERIOD) + SAMPLE


def staircase(time, values, stop):
    """Holds each sample from the falling edge before its instant to the next one."""
    edges = instants(stop) - 50e-9
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(values) - 1)
    return np.asarray(values)[index]


def bench(tmp_path, function, stop=8e-6, name="powerup.txt"):
    time = np.arange(0, stop, 0.5e-9)
    values = function(instants(stop))
    columns = [("time", time), ("held", staircase(time, values, stop)), ("strobe", strobe(time)), ("supply", supply(time))]
    return write(tmp_path / name, columns)


def arguments(path, *extra):
    return [path, "--held", "held", "--strobe", "strobe", "--supply", "supply", "--ramp", str(RAMP), *extra]


def exponential(amplitude, tau):
    return lambda at: FINAL + amplitude * np.exp(-(at - RAMP) / tau)


def expected_us(amplitude, tau, tolerance=TOLERANCE, stop=8e-6):
    at = instants(stop)
    outside = np.flatnonzero(np.abs(amplitude * np.exp(-(at - RAMP) / tau)) > tolerance)
    return (at[outside[-1] + 1] - RAMP) * 1e6


@pytest.mark.parametrize("amplitude", [0.5, -0.3])
def test_exponential_start(tmp_path, capsys, amplitude):
    path = bench(tmp_path, exponential(amplitude, 0.4e-6))
    code, out, err = run(powerup, arguments(path), capsys)
    assert code == 0, err
    assert figures(out) == {"start_us": pytest.approx(expected_us(amplitude, 0.4e-6), abs=1e-3)}
    assert "final 8.000 mV" in out


def test_band_width(tmp_path, capsys):
    path = bench(tmp_path, exponential(0.5, 0.4e-6))
    code, out, err = run(powerup, arguments(path, "--tol", "20e-3"), capsys)
    assert code == 0, err
    assert figures(out)["start_us"] == pytest.approx(expected_us(0.5, 0.4e-6, 20e-3), abs=1e-3)


def test_last_excursion_sets_the_start(tmp_path, capsys):
    def kicked(at):
        values = exponential(0.5, 0.2e-6)(at)
        values[np.argmin(np.abs(at - 4.0e-6 - SAMPLE))] += 6e-3
        return values

    code, out, err = run(powerup, arguments(bench(tmp_path, kicked)), capsys)
    assert code == 0, err
    assert figures(out)["start_us"] == pytest.approx(4.1 + SAMPLE * 1e6 - 1.0, abs=1e-3)


def test_settled_before_the_ramp_ends(tmp_path, capsys):
    def early(at):
        return np.where(at < 0.5e-6, 0.2, FINAL)

    code, out, err = run(powerup, arguments(bench(tmp_path, early)), capsys)
    assert code == 0, err
    assert figures(out) == {"start_us": 0.0}
    assert "before the ramp ends" in out


def test_no_start_up(tmp_path, capsys):
    code, out, err = run(powerup, arguments(bench(tmp_path, lambda at: FINAL + 0 * at)), capsys)
    assert code == 1
    assert "no start-up" in err
    assert not figures(out)


def test_run_too_short_for_the_final_value(tmp_path, capsys):
    # a slow tail still moves the last samples by more than a tenth of the band
    path = bench(tmp_path, exponential(0.5, 2e-6))
    code, out, err = run(powerup, arguments(path), capsys)
    assert code == 1
    assert "ends before they settle" in err
    assert not figures(out)


def test_band_entered_at_the_end(tmp_path, capsys):
    def late(at):
        return np.where(at < 7.3e-6, 0.3, FINAL)

    code, out, err = run(powerup, arguments(bench(tmp_path, late)), capsys)
    assert code == 1
    assert "too close to the end" in err
    assert not figures(out)


def test_too_few_samples(tmp_path, capsys):
    path = bench(tmp_path, exponential(0.5, 0.4e-6), stop=1.2e-6)
    code, out, err = run(powerup, arguments(path), capsys)
    assert code == 1
    assert "12 samples, at least 15 needed" in err


def test_missing_or_garbled_input(tmp_path, capsys):
    code, out, err = run(powerup, arguments(tmp_path / "absent.txt"), capsys)
    assert code == 1
    assert "no such file" in err

    path = bench(tmp_path, exponential(0.5, 0.4e-6))
    code, out, err = run(powerup, [path, "--held", "held", "--strobe", "trk", "--supply", "supply", "--ramp", "1e-6"], capsys)
    assert code == 1
    assert "no column trk" in err

    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    code, out, err = run(powerup, arguments(garbled), capsys)
    assert code == 1
    assert "line 301" in err and "is not a number" in err
    assert not figures(out)

    code, out, err = run(powerup, arguments(path, "--last", "1"), capsys)
    assert code == 2
    assert not figures(out)
