import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots

RUN_LOG = """No. of Data Rows : 5281
tfall               =  2.452172e-06
held                =  -5.815379e-03
offset_mv = -5.815379000e+00
Note: Simulation executed from .control section
"""


def sample(run, number, text):
    folder = run / "spec" / "offset" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_a_missing_file_stops_every_plot(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "filter" / "tt").mkdir(parents=True)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "doc/plots.py", str(run), str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("plots.py: error: ")
    assert "filter.txt: no such file" in result.stderr
    assert not out.exists()


def test_offset_of_each_sample(tmp_path):
    sample(tmp_path, 2, RUN_LOG.replace("-5.815379000e+00", "3.25"))
    sample(tmp_path, 1, RUN_LOG)
    assert list(plots.read_offset(tmp_path)) == [pytest.approx(-5.815379), 3.25]


@pytest.mark.parametrize("line, message", [
    ("offset_mv = -5.8x", "is not a number"),
    ("offset_mv =", "is not a number"),
    ("offset_mv", "0 lines of offset_mv"),
])
def test_a_garbled_offset_line_fails(tmp_path, line, message):
    sample(tmp_path, 1, RUN_LOG)
    sample(tmp_path, 2, RUN_LOG.replace("offset_mv = -5.815379000e+00", line))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_offset(tmp_path)
