import cmath
import math
import pathlib
import subprocess
import sys

import numpy as np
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


def charge_simulation(units, source, cycles=100000, seed=11):
    """vout's rms over the direct rms of one OTA's unit noise, from the charges at each virtual ground."""
    ca, cb, c1, c2, c3, c4 = (units[name] for name in ("CA", "CB", "C1", "C2", "C3", "C4"))
    noise = np.random.default_rng(seed).standard_normal(cycles)
    quiet = np.zeros(cycles)
    n1, h1, n2 = (noise if source == name else quiet for name in ("ota1_p2", "ota1_p1", "ota2_p1"))
    direct = {"ota1_p2": (ca + c1 + c3) / ca, "ota1_p1": 1.0, "ota2_p1": (cb + c2 + c4) / (cb + c4)}[source]

    charge_a = charge_b = vout = 0.0
    output = np.empty(cycles)
    for k in range(cycles):
        # p2: int1 integrates, C3 brings its charge from vout, C1 from a quiet vin
        v1 = (ca * n1[k] + (c1 + c3) * n1[k] - charge_a + c3 * vout) / ca
        charge_a = ca * (n1[k] - v1)
        # p1: int1 holds on CA alone, int2 integrates through C2 and C4 reset in p2
        held = h1[k] - charge_a / ca
        vout = ((cb + c2 + c4) * n2[k] - c2 * held - charge_b) / (cb + c4)
        charge_b = cb * (n2[k] - vout)
        output[k] = vout
    return np.std(output[100:]) / direct


def test_ota_noise_gains_of_the_rounded_set():
    units, _ = design.choose(design.exact_ratios())
    gains = design.ota_noise_gains(units)
    assert gains["ota2_p1"] == pytest.approx(1.100, abs=2e-3)
    assert gains["ota1_p2"] == pytest.approx(0.521, abs=2e-3)
    assert gains["ota1_p1"] == pytest.approx(0.678, abs=2e-3)


@pytest.mark.parametrize("source", ["ota2_p1", "ota1_p2", "ota1_p1"])
def test_ota_noise_gains_follow_the_charge_equations(source):
    units, _ = design.choose(design.exact_ratios())
    assert charge_simulation(units, source) == pytest.approx(design.ota_noise_gains(units)[source], rel=0.02)


def test_ota_noise_gains_without_c3_have_a_closed_form():
    # with C3 absent, D(z) = (1 - z^-1)(1 + e - z^-1) and int2 is a first-order section with its pole at 1/(1 + e)
    units = {"CA": 20, "CB": 10, "C1": 8, "C2": 15, "C3": 0, "C4": 12}
    c, e = 1.5, 1.2
    pole = 1 / (1 + e)
    gains = design.ota_noise_gains(units)
    assert gains["ota1_p1"] == pytest.approx(c * pole / np.sqrt(1 - pole ** 2), rel=1e-4)
    ahead = 1 + c + e
    power = (ahead * pole) ** 2 + ((ahead * pole - 1) * pole) ** 2 / (1 - pole ** 2)
    assert gains["ota2_p1"] == pytest.approx(np.sqrt(power) / (ahead * pole), rel=1e-4)
