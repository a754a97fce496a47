import pytest

import margins


NETLIST = """.subckt ota vdd vss inp inn out
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8 w=1 l=1
X0 out n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xcc na out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
"""


def test_devices_of_schematic_and_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert margins.devices(path) == [("xm1", "sky130_fd_pr__pfet_01v8"), ("x0", "sky130_fd_pr__nfet_01v8_lvt"),
                                     ("xdummy", "sky130_fd_pr__nfet_01v8")]


def test_idle_devices_are_left_out_and_the_least_is_kept():
    found = [("xm1", "p"), ("xm2", "n"), ("xdummy", "n")]
    stdout = "\n".join(f"margin {level} {index} {margin} {current}"
                       for level in margins.LEVELS
                       for index, margin, current in [(0, 0.2, 1e-4), (1, 0.06, 2e-4), (2, -0.3, 1e-12)])
    worst = margins.least(stdout, found)
    assert worst["0.30"] == (0.06, "xm2")


def test_a_missing_level_fails():
    with pytest.raises(SystemExit):
        margins.least("margin 0.70 0 0.1 1e-4\n", [("xm1", "p")])


def test_a_netlist_without_the_ota_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(SystemExit):
        margins.devices(path)
