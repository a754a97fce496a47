import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge

SCHEMATIC = ".subckt amp vdd vss in out\nxm1 out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2\n.ends\n"

EXTRACTION = """* NGSPICE file created from amp.ext - technology: sky130A

.subckt amp
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=9 pd=40 as=9 ps=40 w=4 l=1
X3 out vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 in r1 vss sky130_fd_pr__res_high_po_0p35 l=30
C0 in out 1.5f
C1 out in 0.5f
C2 in vss 0 $ **FLOATING
C3 vdd vss 2.5k
.ends
"""


def run(tmp_path, extraction, schematic=SCHEMATIC):
    (tmp_path / "amp.magic.spice").write_text(extraction)
    (tmp_path / "amp_sch.spice").write_text(schematic)
    out = tmp_path / "amp.spice"
    code = merge.main([str(tmp_path / "amp.magic.spice"), str(tmp_path / "amp_sch.spice"), "amp", str(out)])
    return code, out


def junctions(text):
    """Junction area and perimeter of each (node, body), as the simulator sees them."""
    total = {}
    for line in text.splitlines():
        if not line.startswith("X") or "fet" not in line:
            continue
        fields = line.split()
        drain, _, source, body = fields[1:5]
        params = dict(field.split("=") for field in fields[6:])
        count = float(params.get("m", 1))
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if node != body:
                a, p = total.get((node, body), (0.0, 0.0))
                total[(node, body)] = (a + count * float(params[area]), p + count * float(params[perimeter]))
    return total


def test_fingers_merge_and_nodes_keep_their_diffusion(tmp_path):
    code, out = run(tmp_path, EXTRACTION)
    assert code == 0
    text = out.read_text()
    assert text.splitlines()[1] == ".subckt amp vdd vss in out"
    fets = [line for line in text.splitlines() if "nfet" in line]
    assert len(fets) == 1
    assert "m=2 mult=2" in fets[0]
    before = junctions(EXTRACTION)
    after = junctions(text)
    assert after.keys() == before.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key])


def test_mim_units_and_capacitors_sum(tmp_path):
    code, out = run(tmp_path, EXTRACTION)
    text = out.read_text()
    mims = [line for line in text.splitlines() if "cap_mim" in line]
    assert len(mims) == 1 and "m=2 mf=2" in mims[0]
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert caps[("in", "out")] == pytest.approx(2e-15)
    assert caps[("vdd", "vss")] == pytest.approx(2.5e3)
    assert ("in", "vss") not in caps
    assert any("res_high_po" in line and "l=30" in line for line in text.splitlines())


def test_missing_port_fails(tmp_path):
    schematic = SCHEMATIC.replace("in out", "in out bias")
    code, out = run(tmp_path, EXTRACTION, schematic)
    assert code == 1
    assert not out.exists()


def test_garbled_extraction_fails(tmp_path, capsys):
    code, _ = run(tmp_path, EXTRACTION.replace("ad=1.16", "ad=one"))
    assert code == 1
    assert "not a number" in capsys.readouterr().err
    code, _ = run(tmp_path, EXTRACTION.replace("X1 vss in out vss", "X1 vss in out"))
    assert code == 1
    code, _ = run(tmp_path, "* nothing\n")
    assert code == 1


def test_missing_file_fails(tmp_path):
    code = merge.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), "amp", str(tmp_path / "o.spice")])
    assert code == 1
