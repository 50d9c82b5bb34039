import numpy as np
import pytest

from wave_tools import write_wave

T0 = 1e-6
TAU = 0.3e-6


def uneven_time(stop=5e-6, seed=2):
    steps = np.random.default_rng(seed).uniform(1e-9, 9e-9, int(stop / 5e-9))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.unique(np.round(np.concatenate([time[time < stop], [T0, stop]]), 15))


def approach(path, start, final):
    time = uneven_time()
    elapsed = np.maximum(time - T0, 0)
    write_wave(path, {"time": time, "gm": final + (start - final) * np.exp(-elapsed / TAU)})


def measure(run, *extra):
    return run("settle", "settle.dat", "gm", "1u", *extra)


@pytest.mark.parametrize("start, final", [(0.0, 40e-6), (80e-6, 40e-6), (0.0, -40e-6), (-80e-6, -40e-6)],
                         ids=["rising", "falling", "negative_falling", "negative_rising"])
def test_exponential_approach(run, tmp_path, start, final):
    approach(tmp_path / "settle.dat", start, final)
    assert measure(run).figure("wake_us") == pytest.approx(1e6 * TAU * np.log(50), rel=0.005)


def test_wider_band_and_name(run, tmp_path):
    approach(tmp_path / "settle.dat", 0.0, 1.0)
    result = measure(run, "--band", "0.1", "--name", "ready_us")
    assert result.figure("ready_us") == pytest.approx(1e6 * TAU * np.log(10), rel=0.005)


@pytest.mark.parametrize("mirror", [False, True], ids=["overshoot_first", "undershoot_first"])
def test_last_exit_counts(run, tmp_path, mirror):
    # Enters the band at 1.408 us, leaves it again and settles for good at 2.4 us
    time = np.concatenate([[0, 1e-6, 1.5e-6, 2e-6], np.linspace(2.5e-6, 4e-6, 301)])
    value = np.concatenate([[0, 0, 1.2, 0.9], np.ones(301)])
    if mirror:
        value = 2 - value
    write_wave(tmp_path / "settle.dat", {"time": time, "gm": value})
    assert measure(run).figure("wake_us") == pytest.approx(1.4, rel=1e-6)


def test_already_settled(run, tmp_path):
    approach(tmp_path / "settle.dat", 40e-6, 40e-6)
    assert measure(run).figure("wake_us") == 0


@pytest.mark.parametrize("signal", [lambda t: t / 1e-6, lambda t: 1 + t / 10e-6], ids=["outside", "creeping"])
def test_still_moving_fails(run, tmp_path, signal):
    time = uneven_time()
    write_wave(tmp_path / "settle.dat", {"time": time, "gm": signal(time)})
    result = measure(run)
    assert result.returncode != 0 and not result.figures
    assert "final window" in result.stderr


def test_zero_final_value_fails(run, tmp_path):
    approach(tmp_path / "settle.dat", 1.0, 0.0)
    result = measure(run)
    assert result.returncode != 0 and not result.figures
