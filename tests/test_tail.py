import numpy as np
import pytest

import tail
from support import figures, run, write


def clock(time):
    """Falls through its middle at 60.5 ns of every 100 ns."""
    within = np.mod(time, 100e-9)
    return 1.8 * np.interp(within, [0, 10e-9, 11e-9, 60e-9, 61e-9, 100e-9], [0, 0, 1, 1, 0, 0])


def record(tmp_path, amplitude, tau=0.5e-6):
    # a 0.5 V step at 120 ns that settles at once, then a slow tail of the given amplitude
    time = np.arange(0, 4e-6, 0.5e-9)
    elapsed = np.clip(time - 120e-9, 0, None)
    signal = 0.4 + np.where(time > 120e-9, 0.5 + amplitude * (1 - np.exp(-elapsed / tau)), 0)
    return write(tmp_path / "tail.txt", [("time", time), ("out", signal), ("clock", clock(time))])


def arguments(path, *extra):
    return [path, "--signal", "out", "--strobe", "clock", "--step-time", "120e-9", "--cycles", "35", *extra]


def test_tail_is_a_percentage_of_the_step(tmp_path, capsys):
    code, out, err = run(tail, arguments(record(tmp_path, 2e-3)), capsys)
    assert code == 0, err
    # the first sample at 160.5 ns already carries 1 - exp(-40.5/500) of the tail
    moved = 2e-3 * (np.exp(-40.5e-9 / 0.5e-6) - np.exp(-3440.5e-9 / 0.5e-6))
    assert figures(out)["tail_pct"] == pytest.approx(100 * moved / (0.5 + 2e-3 * (1 - np.exp(-40.5e-9 / 0.5e-6))), rel=1e-3)


def test_no_tail_reads_zero(tmp_path, capsys):
    code, out, err = run(tail, arguments(record(tmp_path, 0.0), "--name", "tail"), capsys)
    assert code == 0, err
    assert figures(out) == {"tail": pytest.approx(0.0, abs=1e-6)}


def test_too_short_a_record_fails(tmp_path, capsys):
    code, out, err = run(tail, arguments(record(tmp_path, 0.0), "--cycles", "60"), capsys)
    assert code == 1
    assert "60 needed" in err


def test_no_step_fails(tmp_path, capsys):
    path = record(tmp_path, 0.0)
    code, out, err = run(tail, [path, "--signal", "out", "--strobe", "clock", "--step-time", "2e-6"], capsys)
    assert code == 1
    assert "less than" in err
