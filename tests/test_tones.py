import numpy as np
import pytest

import tones
from support import figures, run, write

A = B = 0.40678
C = 1.46333
E = 1.42860
FCLK = 10e6
PERIOD = 1 / FCLK
VSG = 0.70
AMPLITUDE = 0.02
TONES = [100e3] + [850e3 + 50e3 * step for step in range(7)]
TONE_ARGUMENT = ",".join(f"{tone:g}" for tone in TONES)


def response(frequency):
    z = np.exp(-2j * np.pi * frequency / FCLK)
    return A * C * np.sqrt(z) / ((1 + E) + (B * C - 2 - E) * z + z * z)


def gain_db(frequency):
    return 20 * np.log10(abs(response(frequency)))


def recording(path, periods=222):
    """trk falls through its middle at 48 ns of each clock, the output on cload is valid only then."""
    time = np.arange(0, periods * 100 + 1) * 1e-9
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, len(TONES))
    within = np.mod(time, PERIOD)

    trk = 1.8 * np.interp(within, [0, 1e-9, 3e-9, 47e-9, 49e-9, PERIOD], [0, 0, 1, 1, 0, 0])

    vin = VSG + sum(AMPLITUDE * np.cos(2 * np.pi * tone * time + phase) for tone, phase in zip(TONES, phases))

    # cload tracks the held output in p1 and is reset to vsg in p2
    instants = np.floor(time / PERIOD) * PERIOD + 48e-9
    held = VSG + sum(AMPLITUDE * abs(response(tone)) * np.cos(2 * np.pi * tone * instants + phase + np.angle(response(tone)))
                     for tone, phase in zip(TONES, phases))
    weight = np.interp(within, [0, 3e-9, 10e-9, 50e-9, 52e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    vout = VSG + weight * (held - VSG)

    return write(path, [("time", time), ("v(vin)", vin), ("v(cload)", vout), ("v(trk)", trk), ("v(trkb)", 1.8 - trk)])


@pytest.fixture(scope="module")
def biquad(tmp_path_factory):
    return recording(tmp_path_factory.mktemp("tones") / "filter.txt")


def arguments(path, strobe="v(trk)", tone_argument=TONE_ARGUMENT):
    return [path, "--input", "v(vin)", "--output", "v(cload)", "--strobe", strobe, "--tones", tone_argument]


def expected_f3db():
    gains = [gain_db(tone) for tone in TONES]
    target = gains[0] - 3
    index = next(index for index, gain in enumerate(gains) if gain < target)
    f0, f1 = TONES[index - 1], TONES[index]
    g0, g1 = gains[index - 1], gains[index]
    return (f0 + (target - g0) * (f1 - f0) / (g1 - g0)) / 1e6


def test_biquad_gains_and_corner(biquad, capsys):
    code, out, err = run(tones, arguments(biquad), capsys)
    assert code == 0, err
    result = figures(out)
    assert set(result) == {"passband_db", "f3db_mhz"}
    assert result["passband_db"] == pytest.approx(gain_db(100e3), abs=2e-4)
    assert result["f3db_mhz"] == pytest.approx(expected_f3db(), abs=2e-5)
    assert result["f3db_mhz"] == pytest.approx(1.000, abs=0.003)

    lines = [line for line in out.splitlines() if line.startswith("tone ")]
    assert len(lines) == len(TONES)
    for line, tone in zip(lines, TONES):
        assert line.startswith(f"tone {tone / 1e3:g} kHz: gain ")
        assert float(line.split()[4]) == pytest.approx(gain_db(tone), abs=2e-4)


def test_tone_order_does_not_matter(biquad, capsys):
    code, out, err = run(tones, arguments(biquad, tone_argument=",".join(f"{tone:g}" for tone in TONES[::-1])), capsys)
    assert code == 0, err
    assert figures(out)["f3db_mhz"] == pytest.approx(expected_f3db(), abs=2e-5)


def test_rising_strobe_edge_gives_a_wrong_answer(biquad, capsys):
    code, out, err = run(tones, arguments(biquad, strobe="v(trkb)"), capsys)
    assert code == 1
    assert "v(cload) carries no tone" in err
    assert not figures(out)


def test_skip_and_count(biquad, capsys):
    code, out, err = run(tones, arguments(biquad) + ["--skip", "0", "--count", "222"], capsys)
    assert code == 0, err
    assert figures(out)["passband_db"] == pytest.approx(gain_db(100e3), abs=2e-4)

    code, out, err = run(tones, arguments(biquad) + ["--skip", "20", "--count", "203"], capsys)
    assert code == 1
    assert "falls 222 times, 223 samples are needed" in err
    assert not figures(out)

    code, out, err = run(tones, arguments(biquad) + ["--count", "16"], capsys)
    assert code == 1
    assert "cannot fit 8 tones" in err


def test_no_bracketing_pair(biquad, capsys):
    code, out, err = run(tones, arguments(biquad, tone_argument="100e3,850e3,900e3"), capsys)
    assert code == 1
    assert "no pair of tones brackets" in err
    assert not figures(out)


def test_missing_input(tmp_path, biquad, capsys):
    code, out, err = run(tones, arguments(tmp_path / "absent.txt"), capsys)
    assert code == 1
    assert "no such file" in err

    code, out, err = run(tones, arguments(biquad, strobe="v(clk)"), capsys)
    assert code == 1
    assert "no column v(clk)" in err
    assert not figures(out)


def test_garbled_row(tmp_path, biquad, capsys):
    lines = biquad.read_text().splitlines()
    lines[500] = lines[500][:20] + "?" + lines[500][21:]
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(tones, arguments(path), capsys)
    assert code == 1
    assert "line 501" in err
    assert not figures(out)


def test_bad_tone_list(biquad, capsys):
    code, out, err = run(tones, arguments(biquad, tone_argument="100e3,1 MHz"), capsys)
    assert code == 2
    assert not figures(out)


def held_recording(path, periods=222, end=None):
    """the held sample appears after the fall of trk, kicked at the edge and reset from 60 ns on."""
    time = np.arange(0, periods * 100 + 1) * 1e-9
    if end is not None:
        time = time[time <= end]
    phases = np.random.default_rng(2).uniform(0, 2 * np.pi, len(TONES))
    within = np.mod(time, PERIOD)

    trk = 1.8 * np.interp(within, [0, 1e-9, 3e-9, 47e-9, 49e-9, PERIOD], [0, 0, 1, 1, 0, 0])

    vin = sum(AMPLITUDE * np.cos(2 * np.pi * tone * time + phase) for tone, phase in zip(TONES, phases))

    # switch kick around the edge, then the held sample until the reset
    instants = np.floor(time / PERIOD) * PERIOD + 48e-9
    held = sum(AMPLITUDE * abs(response(tone)) * np.cos(2 * np.pi * tone * instants + phase + np.angle(response(tone)))
               for tone, phase in zip(TONES, phases))
    kick = 0.5 * held * np.interp(within, [0, 47e-9, 48e-9, 50e-9, 51e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    weight = np.interp(within, [0, 47e-9, 48e-9, 60e-9, 61e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    tracked = sum(AMPLITUDE * abs(response(tone)) * np.cos(2 * np.pi * tone * time + phase + np.angle(response(tone)))
                  for tone, phase in zip(TONES, phases))
    output = np.where(within < 48e-9, tracked, weight * held) + kick

    return write(path, [("time", time), ("input", vin), ("output", output), ("strobe", trk)])


def held_arguments(path, hold):
    return [path, "--input", "input", "--output", "output", "--strobe", "strobe", "--tones", TONE_ARGUMENT,
            "--hold", hold]


def test_hold_reads_the_held_sample(tmp_path, capsys):
    path = held_recording(tmp_path / "held.txt")
    code, out, err = run(tones, held_arguments(path, "5e-9"), capsys)
    assert code == 0, err
    result = figures(out)
    assert result["passband_db"] == pytest.approx(gain_db(100e3), abs=2e-4)
    assert result["f3db_mhz"] == pytest.approx(expected_f3db(), abs=2e-5)

    # inside the kick the same record reads wrong
    code, out, err = run(tones, held_arguments(path, "0"), capsys)
    assert code == 0, err
    assert figures(out)["passband_db"] == pytest.approx(gain_db(100e3) + 20 * np.log10(1.5), abs=2e-3)


def test_hold_past_the_record(tmp_path, capsys):
    path = held_recording(tmp_path / "short.txt", end=221 * PERIOD + 50e-9)
    code, out, err = run(tones, held_arguments(path, "5e-9") + ["--skip", "0", "--count", "222"], capsys)
    assert code == 1
    assert "after the record ends" in err
    assert not figures(out)

    code, out, err = run(tones, held_arguments(path, "1e-7"), capsys)
    assert code == 1
    assert "reaches the next fall of strobe" in err
    assert not figures(out)


@pytest.mark.parametrize("hold", ["5 ns", "-1e-9", "nan", ""])
def test_garbled_hold(tmp_path, capsys, hold):
    path = held_recording(tmp_path / "held.txt", periods=30)
    code, out, err = run(tones, held_arguments(path, hold), capsys)
    assert code == 2
    assert not figures(out)


def test_garbled_held_row(tmp_path, capsys):
    lines = held_recording(tmp_path / "held.txt").read_text().splitlines()
    lines[7053] = lines[7053].replace("e", "x", 1)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(tones, held_arguments(path, "5e-9"), capsys)
    assert code == 1
    assert "line 7054" in err
    assert not figures(out)


REJECTIONS = {100e3: 40.5, 300e3: 43.0, 700e3: 41.2, 1000e3: 40.8}


def supply_recording(path, periods=130):
    """ripple on the supply reaches the held output scaled down by each tone's rejection."""
    time = np.arange(0, periods * 100 + 1) * 1e-9
    within = np.mod(time, PERIOD)
    trk = 1.8 * np.interp(within, [0, 1e-9, 3e-9, 47e-9, 49e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    ripple = sum(0.01 * np.sin(2 * np.pi * tone * time) for tone in REJECTIONS)
    instants = np.floor(time / PERIOD) * PERIOD + 48e-9
    held = 1e-3 + sum(0.01 * 10 ** (-rejection / 20) * np.sin(2 * np.pi * tone * instants + 0.3)
                      for tone, rejection in REJECTIONS.items())
    return write(path, [("time", time), ("ripple", ripple), ("output", held), ("strobe", trk)])


def rejection_arguments(path, name="psrr"):
    return [path, "--input", "ripple", "--output", "output", "--strobe", "strobe",
            "--tones", ",".join(f"{tone:g}" for tone in REJECTIONS), "--skip", "30", "--count", "100",
            "--rejection", name]


def test_rejection_of_each_tone(tmp_path, capsys):
    code, out, err = run(tones, rejection_arguments(supply_recording(tmp_path / "psrr.txt")), capsys)
    assert code == 0, err
    result = figures(out)
    assert set(result) == {"psrr_db", "psrr_100khz_db", "psrr_300khz_db", "psrr_700khz_db", "psrr_1000khz_db"}
    for tone, rejection in REJECTIONS.items():
        assert result[f"psrr_{tone / 1e3:g}khz_db"] == pytest.approx(rejection, abs=0.01)
    assert result["psrr_db"] == pytest.approx(min(REJECTIONS.values()), abs=0.01)


@pytest.mark.parametrize("name", ["psrr db", "1psrr", ""])
def test_garbled_rejection_name(tmp_path, capsys, name):
    code, out, err = run(tones, rejection_arguments(supply_recording(tmp_path / "psrr.txt", periods=40), name), capsys)
    assert code == 2
    assert not figures(out)
