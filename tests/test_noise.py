import numpy as np
import pytest

import noise
from support import figures, run, write

BOLTZMANN = 1.380649e-23


def density(tmp_path, name, frequency, values):
    return write(tmp_path / name, [("frequency", np.asarray(frequency)), ("onoise_spectrum", np.asarray(values))])


def ktc_uv(farads, celsius):
    return np.sqrt(BOLTZMANN * (celsius + 273.15) / farads) * 1e6


def test_density_is_squared_before_integration(tmp_path, capsys):
    # v^2 rises linearly with frequency, so the trapezoid rule is exact on an uneven grid
    frequency = np.array([0, 1e3, 5e4, 2e5, 1e6, 3e6])
    path = density(tmp_path, "int2.txt", frequency, np.sqrt(1e-22 * frequency))
    code, out, err = run(noise, ["--psd", f"{path}@2"], capsys)
    assert code == 0, err
    expected = 2 * np.sqrt(1e-22 * 3e6 ** 2 / 2) * 1e6
    assert figures(out) == {"noise_uv": pytest.approx(expected, abs=6e-4)}
    assert "not a periodic noise analysis" in out


def test_ktc_with_temperature(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, out, err = run(noise, ["--ktc", "1e-12@1", "--ktc", "4e-12@0.5", "--temp", "27"], capsys)
    assert code == 0, err
    expected = np.hypot(ktc_uv(1e-12, 27), 0.5 * ktc_uv(4e-12, 27))
    assert figures(out)["noise_uv"] == pytest.approx(expected, abs=6e-4)
    assert expected == pytest.approx(66.355, abs=0.001)


def test_temperature_from_the_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    code, out, err = run(noise, ["--ktc", "2e-12@1.5"], capsys)
    assert code == 0, err
    assert figures(out)["noise_uv"] == pytest.approx(1.5 * ktc_uv(2e-12, 125), abs=6e-4)

    code, out, err = run(noise, ["--ktc", "2e-12@1.5", "--temp", "-40"], capsys)
    assert code == 0, err
    assert figures(out)["noise_uv"] == pytest.approx(1.5 * ktc_uv(2e-12, -40), abs=6e-4)


def test_terms_add_in_power(tmp_path, capsys):
    flat = density(tmp_path, "flat.txt", [0, 1e6], [10e-9, 10e-9])
    code, out, err = run(noise, ["--psd", f"{flat}@1", "--psd", f"{flat}@3", "--ktc", "1e-12@1", "--temp", "27"], capsys)
    assert code == 0, err
    expected = np.sqrt(10 ** 2 + 30 ** 2 + ktc_uv(1e-12, 27) ** 2)
    assert figures(out) == {"noise_uv": pytest.approx(expected, abs=6e-4)}
    terms = [line for line in out.splitlines() if "uV rms" in line]
    assert len(terms) == 3
    assert "=" not in "".join(terms)


@pytest.mark.parametrize("arguments, message", [
    ([], "nothing to add"),
    (["--ktc", "1e-12@1"], "no temperature"),
    (["--ktc", "1e-12@1", "--temp", "warm"], "not a number"),
    (["--psd", "absent.txt@1"], "no such file"),
])
def test_failures(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.chdir(tmp_path)
    code, out, err = run(noise, arguments, capsys)
    assert code == 1
    assert message in err
    assert not figures(out)


def test_bad_density_files(tmp_path, capsys):
    one = density(tmp_path, "one.txt", [1e3], [1e-8])
    two = write(tmp_path / "two.txt", [("frequency", np.array([1e3, 1e4])), ("a", np.ones(2)), ("b", np.ones(2))])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 1e-8\n 1e4 -\n")
    for path, message in [(one, "1 points, at least 2"), (two, "the file has 2"), (garbled, "line 3")]:
        code, out, err = run(noise, ["--psd", f"{path}@1"], capsys)
        assert code == 1
        assert message in err
        assert not figures(out)


def test_malformed_terms(capsys):
    for argument in (["--psd", "int1.txt"], ["--ktc", "1p@1"], ["--ktc", "-1e-12@1"]):
        code, out, err = run(noise, argument, capsys)
        assert code == 2
        assert not figures(out)


def test_named_gains_and_capacitors_of_the_rounded_set(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    gains, units = noise.design_gains()
    frequency = np.array([0, 1e6])
    path = density(tmp_path, "int2.txt", frequency, np.sqrt(np.full(2, 1e-20)))
    unit = write(tmp_path / "unit.txt", [("frequency", np.array([1e6])), ("unit_f", np.array([1e-13]))])
    code, out, err = run(noise, ["--psd", f"{path}@ota2_p1", "--ktc", "C2", "--unit", str(unit), "--temp", "27"], capsys)
    assert code == 0, err
    psd_uv = gains["ota2_p1"] * np.sqrt(1e-20 * 1e6) * 1e6
    ktc = gains["C2"] * ktc_uv(units["C2"] * 1e-13, 27)
    assert figures(out) == {"noise_uv": pytest.approx(np.hypot(psd_uv, ktc), abs=2e-3)}
    assert "unit capacitance 100.00 fF" in out


def test_a_capacitor_by_name_needs_the_unit(capsys):
    code, out, err = run(noise, ["--ktc", "C1", "--temp", "27"], capsys)
    assert code == 1
    assert "give --unit" in err
    assert not figures(out)


def test_an_unknown_name_is_refused(capsys):
    for argument in (["--ktc", "C9", "--unit", "1e-13"], ["--psd", "int2.txt@ota9"]):
        code, out, err = run(noise, argument, capsys)
        assert code == 2
        assert not figures(out)
