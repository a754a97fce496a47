from pathlib import Path

import numpy as np
import pytest

import loopgain
from support import figures, run, write

CASES = Path(__file__).parent / "cases"
DC_GAIN = 1000.0
POLE = 50e3
DELAY = 1.6e-9


def delayed_pole(frequency):
    return DC_GAIN / (1 + 1j * frequency / POLE) * np.exp(-2j * np.pi * frequency * DELAY)


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def test_single_pole_with_delay(tmp_path, capsys):
    frequency = np.logspace(3, 9, 601)
    path = write(tmp_path / "loop_p1_0.70.txt", [("frequency", frequency), ("t", delayed_pole(frequency))])

    crossover = POLE * np.sqrt(DC_GAIN ** 2 - 1)
    margin = 180 - np.degrees(np.arctan(crossover / POLE)) - 360 * crossover * DELAY
    phase_crossing = bisect(lambda f: np.degrees(np.arctan(f / POLE)) + 360 * f * DELAY - 180, 1e6, 1e9)
    gain_margin = -20 * np.log10(abs(delayed_pole(phase_crossing)))
    assert 55 < margin < 65 and 5 < gain_margin < 15

    code, out, err = run(loopgain, [path], capsys)
    assert code == 0, err
    result = figures(out)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert result["fc_mhz"] == pytest.approx(crossover / 1e6, abs=0.01)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.01)
    assert out.splitlines()[0] == (f"loop_p1_0.70: pm {margin:.1f} deg at {crossover / 1e6:.4g} MHz, "
                                   f"gm {gain_margin:.1f} dB at {phase_crossing / 1e6:.4g} MHz")


def table(path, gains_db, phases_deg, frequency=(1e3, 1e6, 1e7, 1e8, 1e9)):
    ratio = 10 ** (np.array(gains_db) / 20) * np.exp(1j * np.radians(phases_deg))
    return write(path, [("frequency", np.array(frequency)), ("t", ratio)])


# |t| crosses 0 dB falling at 10^6.5, rising at 10^7.5 and falling at 10^8.5 Hz
RINGING = [40, 20, -20, 20, -20]


@pytest.mark.parametrize("phases, margin, crossing", [
    ([0, -120, -140, -100, -80], 50, 10 ** 6.5),
    ([0, -80, -100, -150, -90], 55, 10 ** 7.5),
    ([0, -80, -100, -120, -140], 50, 10 ** 8.5),
])
def test_least_margin_of_several_crossings(tmp_path, capsys, phases, margin, crossing):
    code, out, err = run(loopgain, [table(tmp_path / "ring.txt", RINGING, phases)], capsys)
    assert code == 0, err
    result = figures(out)
    assert result == {"pm_deg": pytest.approx(margin, abs=1e-3), "fc_mhz": pytest.approx(crossing / 1e6, abs=1e-4)}
    assert "(least of 3 crossings), no phase crossing" in out
    assert "No gain margin" in out


@pytest.fixture
def two_files(tmp_path):
    # first file: pm 50 deg at 10^6.5 Hz, gm 20 dB; second: pm 55 deg at 10^6.5 Hz, gm 8 dB
    first = table(tmp_path / "loop_first.txt", [40, 20, -20, -10, -30], [0, -120, -140, -170, -190])
    second = table(tmp_path / "loop_second.txt", [40, 20, -20, -6, -10], [0, -110, -140, -170, -190])
    return first, second


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_files(two_files, capsys, order):
    code, out, err = run(loopgain, two_files[::order], capsys)
    assert code == 0, err
    assert figures(out) == {"pm_deg": pytest.approx(50, abs=1e-3),
                            "fc_mhz": pytest.approx(10 ** 0.5, abs=1e-4),
                            "gm_db": pytest.approx(8, abs=1e-3)}
    assert "loop_first: pm 50.0 deg at 3.162 MHz, gm 20.0 dB at 316.2 MHz" in out
    assert "loop_second: pm 55.0 deg at 3.162 MHz, gm 8.0 dB at 316.2 MHz" in out


def test_phase_unwrapped_past_minus_180(tmp_path, capsys):
    # the last two points wrap to +160 and +130 deg
    path = table(tmp_path / "wrap.txt", [40, 20, 10, -10, -30], [0, -90, -150, -200, -230])
    code, out, err = run(loopgain, [path], capsys)
    assert code == 0, err
    assert figures(out) == {"pm_deg": pytest.approx(5, abs=1e-3),
                            "fc_mhz": pytest.approx(10 ** 1.5, abs=1e-4),
                            "gm_db": pytest.approx(2, abs=1e-3)}
    assert "gm 2.0 dB at 39.81 MHz" in out


def test_no_gain_crossing(capsys):
    code, out, err = run(loopgain, [CASES / "rc_ac.txt"], capsys)
    assert code == 1
    assert "never crosses 0 dB" in err
    assert not figures(out)


def test_missing_or_garbled_input(two_files, tmp_path, capsys):
    code, out, err = run(loopgain, [two_files[0], tmp_path / "absent.txt"], capsys)
    assert code == 1
    assert "no such file" in err
    assert not figures(out)

    path = write(tmp_path / "real.txt", [("frequency", np.array([1e3, 1e9])), ("t", np.array([100.0, 0.01]))])
    code, out, err = run(loopgain, [path], capsys)
    assert code == 1
    assert "t is real" in err

    path = tmp_path / "garbled.txt"
    path.write_text(two_files[0].read_text().replace("e+06", "e+0x", 1))
    code, out, err = run(loopgain, [path], capsys)
    assert code == 1
    assert "line 3" in err
    assert not figures(out)
