import numpy as np
import pytest

import settle
from support import figures, run, write

TAU = 4e-9
STEP = 0.5
TOLERANCE = 0.5e-3


def clock(time):
    """p1 rises through its middle at 10.5 ns and falls at 60.5 ns of every 100 ns."""
    within = np.mod(time, 100e-9)
    return 1.8 * np.interp(within, [0, 10e-9, 11e-9, 60e-9, 61e-9, 100e-9], [0, 0, 1, 1, 0, 0])


def exponential(time, start, tau, low=0.2):
    elapsed = np.clip(time - start, 0, None)
    return low + STEP * (1 - np.exp(-elapsed / tau))


def expected_ns(tau, tolerance=TOLERANCE, length=50e-9):
    return -tau * np.log(tolerance / STEP + np.exp(-length / tau)) * 1e9


@pytest.fixture
def steps(tmp_path):
    """A step in the p1 at 10.5 ns with TAU, back down in p2, and a faster step in the next p1."""
    time = np.arange(0, 200e-9, 0.02e-9)
    signal = np.where(time < 60.5e-9, exponential(time, 10.5e-9, TAU), 0.7)
    signal = np.where(time > 70e-9, 0.2 + 0.5 * np.exp(-(time - 70e-9) / 1e-9), signal)
    signal = np.where(time > 110.5e-9, exponential(time, 110.5e-9, TAU / 2), signal)
    return write(tmp_path / "settle.txt", [("time", time), ("v(vout)", signal), ("v(p1)", clock(time))])


def arguments(path, *extra):
    return [path, "--signal", "v(vout)", "--phase", "v(p1)", *extra]


def test_exponential_step(steps, capsys):
    code, out, err = run(settle, arguments(steps), capsys)
    assert code == 0, err
    assert figures(out) == {"settle_ns": pytest.approx(expected_ns(TAU), abs=0.005)}


def test_band_width(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--tol", "1e-3"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(expected_ns(TAU, 1e-3), abs=0.005)


def test_after_selects_the_next_phase(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "20e-9"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(expected_ns(TAU / 2), abs=0.005)


def piecewise(tmp_path, points):
    time = np.arange(0, 100e-9, 0.25e-9)
    corners, values = zip(*points)
    signal = np.interp(time, np.array(corners) * 1e-9, values)
    return write(tmp_path / "ring.txt", [("time", time), ("v(vout)", signal), ("v(p1)", clock(time))])


@pytest.mark.parametrize("points, settled", [
    # undershoot, then a smaller overshoot that is the last to leave the band
    ([(0, 0.2), (10.5, 0.2), (20, 0.7), (25, 0.698), (30, 0.7), (35, 0.7008), (36, 0.7)], 35.375 - 10.5),
    # a small excursion first, then a larger one last
    ([(0, 0.2), (10.5, 0.2), (20, 0.7), (25, 0.7008), (26, 0.7), (30, 0.698), (31, 0.7)], 30.75 - 10.5),
])
def test_last_exit_from_the_band(tmp_path, capsys, points, settled):
    code, out, err = run(settle, arguments(piecewise(tmp_path, points)), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(settled, abs=6e-4)


def test_final_value_is_taken_at_the_end_of_the_phase(tmp_path, capsys):
    # a 2 mV droop after p1 ends must not move the final value
    path = piecewise(tmp_path, [(0, 0.2), (10.5, 0.2), (20, 0.7), (62, 0.7), (64, 0.702)])
    code, out, err = run(settle, arguments(path), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(20 - 0.0005 * 9.5 / 0.5 - 10.5, abs=6e-4)


def test_no_step(tmp_path, capsys):
    code, out, err = run(settle, arguments(piecewise(tmp_path, [(0, 0.7), (100, 0.7002)])), capsys)
    assert code == 1
    assert "no step" in err
    assert not figures(out)


def test_missing_edges(steps, tmp_path, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "150e-9"), capsys)
    assert code == 1
    assert "does not rise after" in err

    time = np.arange(0, 40e-9, 0.1e-9)
    path = write(tmp_path / "short.txt", [("time", time), ("v(vout)", exponential(time, 10.5e-9, TAU)), ("v(p1)", clock(time))])
    code, out, err = run(settle, arguments(path), capsys)
    assert code == 1
    assert "never falls" in err
    assert not figures(out)


def test_missing_or_garbled_input(steps, tmp_path, capsys):
    code, out, err = run(settle, arguments(tmp_path / "absent.txt"), capsys)
    assert code == 1
    assert "no such file" in err

    code, out, err = run(settle, [steps, "--signal", "v(out)", "--phase", "v(p1)"], capsys)
    assert code == 1
    assert "no column v(out)" in err

    lines = steps.read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(settle, arguments(path), capsys)
    assert code == 1
    assert "line 41: 2 fields" in err
    assert not figures(out)


def test_guard_keeps_the_edge_feedthrough_out(tmp_path, capsys):
    # the signal is kicked by 10 mV just before the phase falls through its middle at 60.5 ns
    path = piecewise(tmp_path, [(0, 0.2), (10.5, 0.2), (20, 0.7), (60.0, 0.7), (60.25, 0.71), (70, 0.71)])
    code, out, err = run(settle, arguments(path, "--guard", "0.5e-9"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(20 - 0.0005 * 9.5 / 0.5 - 10.5, abs=6e-4)

    code, out, err = run(settle, arguments(path), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] > 49


def test_negative_guard_is_refused(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--guard", "-1e-9"), capsys)
    assert code == 2
    assert not figures(out)


def test_several_steps_print_each_and_the_worst(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "0,20e-9"), capsys)
    assert code == 0, err
    assert figures(out) == {"settle_ns": pytest.approx(expected_ns(TAU), abs=0.005)}
    lines = out.splitlines()
    assert len(lines) == 3
    assert f"settled in {expected_ns(TAU):.3f} ns" in lines[0]
    assert f"settled in {expected_ns(TAU / 2):.3f} ns" in lines[1]


def test_the_worst_step_may_come_last(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "20e-9", "--tol", "1e-3"), capsys)
    assert code == 0, err
    single = figures(out)["settle_ns"]
    code, out, err = run(settle, arguments(steps, "--after", "0,20e-9", "--tol", "1e-3"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(expected_ns(TAU, 1e-3), abs=0.005)
    assert figures(out)["settle_ns"] > single


def test_two_times_in_one_phase_are_refused(steps, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "0,5e-9"), capsys)
    assert code == 1
    assert "already measured" in err
    assert not figures(out)


@pytest.mark.parametrize("times", ["20e-9,0", "0,late"])
def test_garbled_or_decreasing_times_are_refused(steps, capsys, times):
    code, out, err = run(settle, arguments(steps, "--after", times), capsys)
    assert code == 2
    assert not figures(out)


def test_step_size_is_checked(steps, tmp_path, capsys):
    code, out, err = run(settle, arguments(steps, "--after", "0,20e-9", "--step", "0.5"), capsys)
    assert code == 0, err

    code, out, err = run(settle, arguments(steps, "--after", "0,20e-9", "--step", "0.509"), capsys)
    assert code == 0, err

    code, out, err = run(settle, arguments(steps, "--after", "0,20e-9", "--step", "0.512"), capsys)
    assert code == 1
    assert "more than 2% from 0.512 V" in err
    assert not figures(out)

    code, out, err = run(settle, arguments(steps, "--step", "0.512", "--step-error", "0.03"), capsys)
    assert code == 0, err


def test_falling_step_has_its_size_checked_by_magnitude(tmp_path, capsys):
    path = piecewise(tmp_path, [(0, 0.8), (10.5, 0.8), (25, 0.3), (100, 0.3)])
    code, out, err = run(settle, arguments(path, "--step", "0.5"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(25 - 0.0005 * 14.5 / 0.5 - 10.5, abs=6e-4)
    assert "from 0.80000 V to 0.30000 V" in out


def test_relative_band_follows_each_step(steps, capsys):
    # a 1e-3 band of the 0.5 V step is 0.5 mV, the default absolute band
    code, out, err = run(settle, arguments(steps, "--relative", "1e-3", "--name", "int1_settle_ns"), capsys)
    assert code == 0, err
    assert figures(out) == {"int1_settle_ns": pytest.approx(expected_ns(TAU), abs=0.005)}


def test_largest_step_is_reported_rather_than_the_slowest(tmp_path, capsys):
    # a 0.5 V step with TAU, then a 0.25 V step with twice TAU in the next p1
    time = np.arange(0, 200e-9, 0.02e-9)
    first = exponential(time, 10.5e-9, TAU)
    second = 0.7 - 0.5 * STEP * (1 - np.exp(-np.clip(time - 110.5e-9, 0, None) / (2 * TAU)))
    signal = np.where(time < 110.5e-9, first, second)
    path = write(tmp_path / "two.txt", [("time", time), ("v(vout)", signal), ("v(p1)", clock(time))])
    code, out, err = run(settle, arguments(path, "--after", "0,100e-9", "--relative", "1e-3", "--largest"), capsys)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(expected_ns(TAU), abs=0.01)
    code, out, err = run(settle, arguments(path, "--after", "0,100e-9", "--relative", "1e-3"), capsys)
    assert figures(out)["settle_ns"] == pytest.approx(-2 * TAU * np.log(1e-3 + np.exp(-50e-9 / (2 * TAU))) * 1e9, abs=0.01)


def test_steps_outside_the_range_are_not_counted(tmp_path, capsys):
    # the slow step starts at 0.2 V, the fast one runs from 0.7 to 0.45 V
    time = np.arange(0, 200e-9, 0.02e-9)
    first = exponential(time, 10.5e-9, 2 * TAU)
    second = 0.7 - 0.5 * STEP * (1 - np.exp(-np.clip(time - 110.5e-9, 0, None) / TAU))
    signal = np.where(time < 110.5e-9, first, second)
    path = write(tmp_path / "range.txt", [("time", time), ("v(vout)", signal), ("v(p1)", clock(time))])
    code, out, err = run(settle, arguments(path, "--after", "0,100e-9", "--within", "0.4,0.72"), capsys)
    assert code == 0, err
    assert "not counted" in out.splitlines()[0]
    assert figures(out)["settle_ns"] == pytest.approx(-TAU * np.log(TOLERANCE / (0.5 * STEP) + np.exp(-50e-9 / TAU)) * 1e9, abs=0.01)
    code, out, err = run(settle, arguments(path, "--after", "0,100e-9", "--within", "0.8,1.0"), capsys)
    assert code == 1
    assert "no step" in err
