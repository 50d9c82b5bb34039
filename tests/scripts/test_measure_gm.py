import numpy as np
import pytest

from wave_tools import write_wave

A = "0.2u,0.8u"
B = "1.2u,1.8u"


def two_levels(path, gm, offset=5e-6, low=0.0, high=0.1):
    time = np.linspace(0, 2e-6, 401)
    vin = np.where(time < 1e-6, low, high)
    write_wave(path, {"time": time, "v(vd)": vin, "i(vout)": offset + gm * vin})


def test_known_gm(run, tmp_path):
    two_levels(tmp_path / "gm.dat", 40e-6)
    result = run("gm", "gm.dat", "v(vd)", "i(vout)", "--a", A, "--b", B)
    assert result.figure("gm_us") == pytest.approx(40, rel=1e-6)
    assert list(result.figures) == ["gm_us"]


def test_inverting_gm_is_negative(run, tmp_path):
    two_levels(tmp_path / "gm.dat", -40e-6)
    result = run("gm", "gm.dat", "v(vd)", "i(vout)", "--a", A, "--b", B)
    assert result.figure("gm_us") == pytest.approx(-40, rel=1e-6)


def test_swapped_windows_give_same_gm(run, tmp_path):
    two_levels(tmp_path / "gm.dat", 20e-6, low=-0.05, high=0.15)
    result = run("gm", "gm.dat", "v(vd)", "i(vout)", "--a", B, "--b", A)
    assert result.figure("gm_us") == pytest.approx(20, rel=1e-6)


def test_offset_and_name(run, tmp_path):
    two_levels(tmp_path / "gm.dat", 80e-6, offset=-3e-6)
    result = run("gm", "gm.dat", "V(VD)", "I(VOUT)", "--a", "200n,800n", "--b", B,
                 "--name", "gm_core_us", "--offset-name", "offset_ua")
    assert result.figure("gm_core_us") == pytest.approx(80, rel=1e-6)
    assert result.figure("offset_ua") == pytest.approx(-3, rel=1e-6)


def test_input_levels_too_close(run, tmp_path):
    two_levels(tmp_path / "gm.dat", 40e-6, high=0.5e-3)
    result = run("gm", "gm.dat", "v(vd)", "i(vout)", "--a", A, "--b", B)
    assert result.returncode != 0 and not result.figures
    assert "1 mV" in result.stderr


def test_window_with_too_few_points(run, tmp_path):
    two_levels(tmp_path / "gm.dat", 40e-6)
    result = run("gm", "gm.dat", "v(vd)", "i(vout)", "--a", "0.2u,0.206u", "--b", B)
    assert result.returncode != 0 and not result.figures
    assert "holds 2 points" in result.stderr
