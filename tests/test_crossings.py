import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))

import report


def test_figure_lines_are_read_per_corner():
    figures, failures = report.parse(
        "clkgen ss_cold_rc_low: gap_ns=2.016, early_ns=1.27\n"
        "row gain, met on the schematic: 71 dB\n"
        "Not a sign-off. Schematic of clkgen\n")
    assert figures == {("clkgen.gap_ns", "ss_cold_rc_low"): (2.016, 2.016),
                       ("clkgen.early_ns", "ss_cold_rc_low"): (1.27, 1.27)}
    assert failures == []


def test_a_run_that_failed_is_kept_as_a_failure():
    figures, failures = report.parse("switch tt_cold_high_vdd: ngspice: Error: unknown subckt, x=1\n")
    assert figures == {}
    assert failures[0][:2] == ("switch", "tt_cold_high_vdd")


def test_limits_on_both_sides():
    spec = {"name": "offset", "min": -8, "max": 8, "unit": "mV"}
    assert report.judge(7.9, spec)
    assert not report.judge(8.1, spec)
    assert not report.judge(-8.1, spec)
    assert report.limit_text(spec) == "≥ -8 and ≤ 8 mV"


def test_every_row_of_the_sign_off_limits_is_known():
    rows = report.limits()
    assert "ota_ac.gain_db" in rows
    assert all("stretch" not in spec for specs in rows.values() for spec in specs)


def test_a_range_is_judged_at_both_ends():
    figures, _ = report.parse("static tt_cold_high_vdd: isg=5.5e-12..6.8e-12, leak_ua=6.8e-06\n")
    assert figures[("static.isg", "tt_cold_high_vdd")] == (5.5e-12, 6.8e-12)
    assert not report.judge((-9, 1), {"min": -8, "max": 8})
    assert report.shown((1.0, 2.0)) == "1 to 2"
