import cmath
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import design  # noqa: E402


def test_denominator_is_maximally_flat_at_a_tenth_of_fs():
    d1, d2 = design.solve_denominator()
    assert d2 == pytest.approx(0.41176, abs=1e-4)
    assert d1 == pytest.approx(-4 * d2 / (1 + d2), abs=1e-12)
    ratio = abs(design.denominator(d1, d2, 0)) / abs(design.denominator(d1, d2, 2 * math.pi * 0.1))
    assert 20 * math.log10(ratio) == pytest.approx(-3.0103, abs=1e-3)


def test_exact_ratios_put_the_corner_at_a_tenth_of_fs():
    ratios = design.exact_ratios()
    assert ratios["e"] == pytest.approx(1.4286, abs=1e-3)
    assert ratios["b"] * ratios["c"] == pytest.approx(0.5952, abs=1e-3)
    f3db = design.f3db_ratio(ratios["a"], ratios["b"], ratios["c"], ratios["e"])
    assert f3db == pytest.approx(0.1, rel=1e-5)


def test_dc_gain_is_a_over_b():
    assert abs(design.gain(0.5, 0.25, 1.46, 1.43, 0)) == pytest.approx(2.0, rel=1e-9)
    assert abs(design.gain(0.25, 0.5, 1.46, 1.43, 0)) == pytest.approx(0.5, rel=1e-9)


def test_a_doubled_integrator_ratio_moves_the_corner():
    ratios = design.exact_ratios()
    moved = design.f3db_ratio(ratios["a"], ratios["b"], 2 * ratios["c"], ratios["e"])
    assert moved > 0.11


def test_v1_is_scaled_to_the_output_swing():
    ratios = design.exact_ratios()
    assert design.v1_peak(ratios["c"], ratios["e"], ratios["d1"], ratios["d2"]) == pytest.approx(1.0, abs=1e-3)
    assert design.v1_peak(ratios["c"] / 2, ratios["e"], ratios["d1"], ratios["d2"]) == pytest.approx(2.0, abs=2e-3)


def test_rounded_units_keep_the_corner_and_unity_gain():
    ratios = design.exact_ratios()
    units, error = design.choose(ratios)
    assert units["C1"] == units["C3"]
    assert abs(error) <= design.F3DB_TOLERANCE
    assert abs(sum(units.values()) - design.TOTAL_UNITS) <= 4
    assert design.f3db_ratio(**design.ratios_of(units)) == pytest.approx(0.1 * (1 + error), rel=1e-9)


def test_an_impossible_total_fails():
    with pytest.raises(ValueError):
        design.choose(design.exact_ratios(), total=5)


def test_command_prints_the_rounded_corner():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "design.py")], capture_output=True, text=True, check=True)
    assert "f3db = 1.00" in done.stdout


def test_command_refuses_a_garbled_argument():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "design.py"), "--total", "many"], capture_output=True, text=True)
    assert done.returncode != 0


def test_caps_netlist_matches_the_design():
    text = (ROOT / "ip" / "caps.spice").read_text()
    units, _ = design.choose(design.exact_ratios())
    for name, count in units.items():
        low = name.lower()
        assert text.count(f"\nx{low}_") == count
    assert " m=" not in text


def test_noise_bandwidth_of_known_responses():
    assert design.noise_bandwidth(lambda w: 1.0) == pytest.approx(1.0, rel=1e-9)
    assert design.noise_bandwidth(lambda w: 1 - cmath.exp(-1j * w)) == pytest.approx(2.0, rel=1e-6)
    assert design.noise_bandwidth(lambda w: 2.0) == pytest.approx(4.0, rel=1e-9)


def test_noise_gains_scale_with_the_capacitor_ratios():
    units, _ = design.choose(design.exact_ratios())
    gains = design.noise_gains(units)
    assert gains["C1"] == pytest.approx(0.6757, abs=2e-3)
    assert gains["C2"] == pytest.approx(0.9586, abs=2e-3)
    doubled = dict(units, C4=2 * units["C4"])
    assert design.noise_gains(doubled)["C4"] > 1.5 * design.noise_gains(doubled)["C2"]
