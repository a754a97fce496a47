from pathlib import Path

import numpy as np
import pytest

import wrdata
from wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_complex_vectors_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.txt", scale="frequency")
    assert table.scale == "frequency"
    assert table.vectors == ["t", "v(b)"]
    assert len(table) == 7
    assert table.x[1] == pytest.approx(3.16227766e3)
    assert table.complex("t")[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    np.testing.assert_array_equal(table.column("t"), table.column("v(b)"))


def test_real_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 -3 4.5e-1\n")
    table = wrdata.read(path, scale="time")
    np.testing.assert_array_equal(table.real("v(a)"), [1, -3])
    np.testing.assert_array_equal(table.real("v(b)"), [2, 0.45])
    with pytest.raises(MeasurementError, match="is real"):
        table.complex("v(a)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data rows"),
    (" 0 1\n 1 2\n", "column names"),
    (" time v(a)\n 0 1\n 1 2 3\n", "line 3: 3 fields"),
    (" time v(a)\n 0 1\n 1 x2\n", "line 3: 'x2' is not a number"),
    (" time v(a)\n 0 1\n 1 nan\n", "line 3: 'nan' is not a number"),
    (" time v(a)\n 0 1\n 1 1e999\n", "line 3: a value overflows"),
    (" time v(a)\n 0 1\n 0 2\n", "line 3: time does not increase"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "appears twice"),
    (" frequency t\n 1 2\n", "time was expected"),
])
def test_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(path, scale="time")


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasurementError, match="no column v\\(b\\)"):
        wrdata.read(path).column("v(b)")


def test_crossings_by_direction():
    x = np.array([0.0, 1, 2, 3, 4, 5])
    y = np.array([0.0, 0, 1, 1, 0, 0])
    np.testing.assert_allclose(wrdata.crossings(x, y, 0.5, rising=True), [1.5])
    np.testing.assert_allclose(wrdata.crossings(x, y, 0.5, rising=False), [3.5])
    np.testing.assert_allclose(wrdata.crossings(x, 4 * y, 1.0, rising=False), [3.75])
