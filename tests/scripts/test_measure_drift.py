import numpy as np
import pytest

from wave_tools import write_wave

WINDOWS = ["1u,2u", "5u,6u", "9u,10u"]


def levels(path, values):
    time = np.linspace(0, 10e-6, 1001)
    signal = np.select([time < 4e-6, time < 8e-6], values[:2], values[2])
    write_wave(path, {"time": time, "gm": signal})


@pytest.mark.parametrize("values, expected", [
    ((40e-6, 41.2e-6, 38.4e-6), -4.0),
    ((40e-6, 38.4e-6, 41.2e-6), -4.0),
    ((40e-6, 41.6e-6, 38.8e-6), 4.0),
    ((40e-6, 38.8e-6, 41.6e-6), 4.0),
    ((-40e-6, -41.6e-6, -38.8e-6), 4.0),
])
def test_largest_change_keeps_sign(run, tmp_path, values, expected):
    levels(tmp_path / "drift.dat", values)
    result = run("drift", "drift.dat", "gm", *WINDOWS)
    assert result.figure("drift_pct") == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("values", [
    (40e-6, 41.2e-6, 38.4e-6),
    (40e-6, 38.4e-6, 41.2e-6),
    (40e-6, 41.6e-6, 38.8e-6),
])
def test_magnitude_drops_sign(run, tmp_path, values):
    levels(tmp_path / "drift.dat", values)
    result = run("drift", "drift.dat", "gm", *WINDOWS, "--magnitude")
    assert result.figure("drift_pct") == pytest.approx(4.0, rel=1e-6)


def test_two_windows_and_name(run, tmp_path):
    levels(tmp_path / "drift.dat", (20e-6, 20e-6, 20.5e-6))
    result = run("drift", "drift.dat", "gm", WINDOWS[0], WINDOWS[2], "--name", "drift_20_pct")
    assert result.figure("drift_20_pct") == pytest.approx(2.5, rel=1e-6)


def test_single_window_fails(run, tmp_path):
    levels(tmp_path / "drift.dat", (40e-6, 41e-6, 42e-6))
    result = run("drift", "drift.dat", "gm", WINDOWS[0])
    assert result.returncode != 0 and not result.figures


def test_zero_reference_fails(run, tmp_path):
    levels(tmp_path / "drift.dat", (0.0, 41e-6, 42e-6))
    result = run("drift", "drift.dat", "gm", *WINDOWS)
    assert result.returncode != 0 and not result.figures
