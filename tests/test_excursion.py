import numpy as np
import pytest

import excursion
from support import figures, run, write

START = 1e-6


def record(tmp_path, out, mid, name="entry.txt"):
    time = np.arange(0, 2e-6, 0.1e-9)
    return write(tmp_path / name, [("time", time), ("out", out(time)), ("mid", mid(time))])


def flat(level):
    return lambda time: np.full_like(time, level)


def arguments(*paths, **extra):
    listed = [f"{path}@{START}" for path in paths]
    options = [item for key, value in extra.items() for item in (f"--{key}", value)]
    return [*listed, "--columns", "out,mid", *options]


def test_a_sag_counts_and_a_short_kick_is_averaged(tmp_path, capsys):
    # a 100 ns sag of 0.2 V and a 1 ns kick of 50 mV, read through a 5 ns window
    sag = lambda time: 0.7 - 0.2 * ((time > START + 50e-9) & (time < START + 150e-9))
    kick = lambda time: 1.08 + 0.05 * ((time > START + 10e-9) & (time < START + 11e-9))
    code, out, err = run(excursion, arguments(record(tmp_path, kick, sag)), capsys)
    assert code == 0, err
    values = figures(out)
    assert values["entry_low_v"] == pytest.approx(0.5, abs=1e-3)
    assert values["entry_high_v"] == pytest.approx(1.08 + 0.05 / 5, abs=1e-3)
    assert values["entry_peak_high_v"] == pytest.approx(1.13, abs=1e-6)
    assert values["entry_peak_low_v"] == pytest.approx(0.5, abs=1e-6)


def test_events_before_the_start_do_not_count(tmp_path, capsys):
    early = lambda time: 0.7 + 0.3 * (time < START - 10e-9)
    code, out, err = run(excursion, arguments(record(tmp_path, early, flat(0.7))), capsys)
    assert code == 0, err
    assert figures(out)["entry_high_v"] == pytest.approx(0.7, abs=1e-9)


def test_worst_of_several_records(tmp_path, capsys):
    first = record(tmp_path, flat(1.0), flat(0.4), "first.txt")
    second = record(tmp_path, flat(1.05), flat(0.35), "second.txt")
    code, out, err = run(excursion, arguments(first, second), capsys)
    assert code == 0, err
    values = figures(out)
    assert values["entry_low_v"] == pytest.approx(0.35)
    assert values["entry_high_v"] == pytest.approx(1.05)


def test_a_record_too_short_fails(tmp_path, capsys):
    path = record(tmp_path, flat(1.0), flat(0.4))
    code, out, err = run(excursion, arguments(path, span="2e-6"), capsys)
    assert code == 1
    assert "not over" in err and "entry_low_v" not in out


def test_a_missing_column_fails(tmp_path, capsys):
    path = record(tmp_path, flat(1.0), flat(0.4))
    code, out, err = run(excursion, [f"{path}@{START}", "--columns", "out,v1"], capsys)
    assert code == 1
    assert "no column v1" in err


def test_a_missing_file_fails(tmp_path, capsys):
    code, out, err = run(excursion, arguments(tmp_path / "none.txt"), capsys)
    assert code == 1
    assert "no such file" in err


def test_a_window_as_long_as_the_span_is_refused(tmp_path, capsys):
    path = record(tmp_path, flat(1.0), flat(0.4))
    code, out, err = run(excursion, arguments(path, window="1e-6", span="1e-6"), capsys)
    assert code == 2
