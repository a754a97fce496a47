import subprocess
from pathlib import Path

import klayout.db as db
import pytest

DECK = Path(__file__).resolve().parents[1] / "layout" / "implants.drc"
TAP, NWELL, PSDM, NSDM = (65, 44), (64, 20), (94, 20), (93, 44)


def run(tmp_path, shapes):
    """Marker counts of the implant deck on one cell of boxes in um, and its exit code."""
    layout = db.Layout()
    cell = layout.create_cell("case")
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    gds = tmp_path / "case.gds"
    layout.write(str(gds))
    result = subprocess.run(
        ["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={tmp_path / 'case.lyrdb'}"],
        capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        name, count = line.split(": ")
        counts[name] = int(count)
    assert set(counts) == {"psd.5a", "nsd.5a", "implants", "ntap", "ptap"}
    return result.returncode, counts


FULL_P = (PSDM, (-0.125, -0.125, 1.125, 1.125))
FULL_N = (NSDM, (-0.125, -0.125, 1.125, 1.125))
CASES = {
    "ptap with full enclosure": ([FULL_P], None, 0),
    "ptap with psdm 5 nm past it": ([(PSDM, (-0.005, -0.005, 1.005, 1.005))], "psd.5a", 4),
    "ntap in n-well": ([FULL_N, (NWELL, (-0.5, -0.5, 1.5, 1.5))], None, 0),
    "ntap outside n-well": ([FULL_N], "ntap", 1),
    "ptap in n-well": ([FULL_P, (NWELL, (-0.5, -0.5, 1.5, 1.5))], "ptap", 1),
    "overlapping implants": ([FULL_P, (NSDM, (-0.2, -0.2, 0.3, 1.2))], "implants", 1),
}


@pytest.mark.parametrize("case", CASES)
def test_implant_case(tmp_path, case):
    shapes, rule, markers = CASES[case]
    code, counts = run(tmp_path, [(TAP, (0, 0, 1, 1))] + shapes)
    if rule is None:
        assert code == 0 and sum(counts.values()) == 0
    else:
        assert code != 0 and counts[rule] == markers
