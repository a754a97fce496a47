import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def call(*arguments):
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments", [
    ["analysis/tones.py", "absent.txt", "--input", "v(vin)", "--output", "v(vout)", "--strobe", "v(trk)", "--tones", "1e5,1e6"],
    ["analysis/settle.py", "absent.txt", "--signal", "v(vout)", "--phase", "v(p1)"],
    ["analysis/tail.py", "absent.txt", "--signal", "v(vout)", "--strobe", "v(p1)", "--step-time", "1e-6"],
    ["analysis/loopgain.py", "absent.txt"],
    ["analysis/noise.py", "--psd", "absent.txt@1"],
    ["analysis/powerup.py", "absent.txt", "--held", "held", "--strobe", "strobe", "--supply", "supply", "--ramp", "1e-6"],
])
def test_missing_file_from_the_project_root(arguments):
    result = call(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"{Path(arguments[0]).name}: error: absent.txt: no such file")


def test_figures_on_stdout():
    result = call("analysis/noise.py", "--ktc", "1e-12@1", "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert "noise_uv = 64.374\n" in result.stdout
    assert result.stderr == ""
