import numpy as np
import pytest

import thd
from support import figures, run, write
from wrdata import MeasurementError

FCLK = 10e6
PERIOD = 1 / FCLK
TONE = 200e3
VSG = 0.70
AMPLITUDE = 0.4
COUNT = 500
CYCLES = 10
SECOND = -50
THIRD = -56


def expected_thd(*levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


def record(cycles, levels=(), count=COUNT, phase=0.3):
    """a tone of whole cycles with harmonics 2, 3, ... at the given levels in dBc"""
    angle = 2 * np.pi * cycles * np.arange(count) / count + phase
    samples = VSG + AMPLITUDE * np.sin(angle)
    for order, level in enumerate(levels, 2):
        samples += AMPLITUDE * 10 ** (level / 20) * np.sin(order * angle + order)
    return samples


def test_pure_tone_reads_the_numerical_floor():
    value, spectrum = thd.thd(record(CYCLES), CYCLES)
    assert value < -200
    assert spectrum[CYCLES] == pytest.approx(AMPLITUDE, rel=1e-12)


def test_known_harmonics():
    value, spectrum = thd.thd(record(CYCLES, (SECOND, THIRD)), CYCLES)
    assert value == pytest.approx(expected_thd(SECOND, THIRD), abs=0.01)
    assert 20 * np.log10(spectrum[2 * CYCLES] / spectrum[CYCLES]) == pytest.approx(SECOND, abs=0.01)


def test_harmonics_fold_about_nyquist():
    # 97 cycles in 500 samples put the third harmonic at 291 cycles, read in bin 209
    levels = (SECOND, THIRD, -70, -80)
    value, spectrum = thd.thd(record(97, levels), 97)
    assert thd.harmonic_bin(3, 97, COUNT) == 209
    assert 20 * np.log10(spectrum[209] / spectrum[97]) == pytest.approx(THIRD, abs=0.01)
    assert value == pytest.approx(expected_thd(*levels), abs=0.01)


@pytest.mark.parametrize("cycles", [50, 125])
def test_harmonics_sharing_a_bin(cycles):
    with pytest.raises(MeasurementError, match="share a bin"):
        thd.thd(record(cycles, (SECOND,)), cycles)


def test_record_with_a_nan():
    samples = record(CYCLES, (SECOND,))
    samples[123] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        thd.thd(samples, CYCLES)


@pytest.mark.parametrize("samples", [np.full(COUNT, VSG), record(CYCLES + 1, (SECOND,))], ids=["flat", "other_tone"])
def test_record_without_the_tone(samples):
    with pytest.raises(MeasurementError, match="no tone"):
        thd.thd(samples, CYCLES)


@pytest.mark.parametrize("count, cycles", [(3, 1), (COUNT, 0), (COUNT, 250)])
def test_tone_outside_the_record(count, cycles):
    with pytest.raises(MeasurementError):
        thd.thd(np.sin(np.arange(count)), cycles)


def recording(path, periods=540):
    """trk falls through its middle at 48 ns of each clock, and the held sample changes at that edge"""
    time = np.arange(0, periods * 100 + 1) * 1e-9
    within = np.mod(time, PERIOD)
    trk = 1.8 * np.interp(within, [0, 1e-9, 3e-9, 47e-9, 49e-9, PERIOD], [0, 0, 1, 1, 0, 0])

    def tone(instants):
        angle = 2 * np.pi * TONE * instants
        return (AMPLITUDE * np.sin(angle) + AMPLITUDE * 10 ** (SECOND / 20) * np.sin(2 * angle + 1)
                + AMPLITUDE * 10 ** (THIRD / 20) * np.sin(3 * angle + 2))

    # the held sample is cleared before the first edge
    edges = np.floor((time - 48e-9) / PERIOD) * PERIOD + 48e-9
    output = np.where(time < 48e-9, 0, tone(edges))

    return write(path, [("time", time), ("output", output), ("vout", tone(time)), ("strobe", trk)])


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    return recording(tmp_path_factory.mktemp("thd") / "thd.txt")


def arguments(path, columns="output,vout"):
    return [path, "--columns", columns, "--strobe", "strobe", "--hold", "5e-9", "--skip", "30",
            "--count", str(COUNT), "--cycles", str(CYCLES)]


def test_command_line(held, capsys):
    code, out, err = run(thd, arguments(held), capsys)
    assert code == 0, err
    result = figures(out)
    assert set(result) == {"thd_output_db", "thd_vout_db"}
    for name in result:
        assert result[name] == pytest.approx(expected_thd(SECOND, THIRD), abs=0.01)

    lines = [line for line in out.splitlines() if "peak to peak" in line]
    assert [line.split(":")[0] for line in lines] == ["output", "vout"]
    for line in lines:
        assert float(line.split()[1]) == pytest.approx(2 * AMPLITUDE, abs=0.01)
        assert line.endswith(f"second harmonic {SECOND:.1f} dBc")


def test_record_too_short(held, capsys):
    code, out, err = run(thd, arguments(held) + ["--skip", "100"], capsys)
    assert code == 1
    assert "600 samples are needed" in err
    assert not figures(out)


def test_missing_file(tmp_path, capsys):
    code, out, err = run(thd, arguments(tmp_path / "absent.txt"), capsys)
    assert code == 1
    assert "no such file" in err
    assert not figures(out)


def test_missing_column(held, capsys):
    code, out, err = run(thd, arguments(held, columns="output,v(vout)"), capsys)
    assert code == 1
    assert "no column v(vout)" in err
    assert not figures(out)


def test_harmonic_at_half_the_sample_rate_fails():
    count, cycles = 500, 25
    n = np.arange(count)
    samples = np.sin(2 * np.pi * cycles * n / count) + 1e-3 * np.cos(2 * np.pi * 10 * cycles * n / count)
    with pytest.raises(MeasurementError, match="half the sample rate"):
        thd.thd(samples, cycles)


@pytest.mark.parametrize("count", ["0", "1"])
def test_too_few_samples_fail_cleanly(held, capsys, count):
    code, out, err = run(thd, [held, "--columns", "output", "--strobe", "strobe", "--count", count,
                               "--cycles", "1", "--skip", "0"], capsys)
    assert code == 1
    assert "too few" in err
    assert not figures(out)
