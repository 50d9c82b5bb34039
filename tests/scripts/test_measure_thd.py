import numpy as np
import pytest

from wave_tools import write_wave

FREQ = 1e6


def sine_file(path, harmonics, amplitude=20e-6, stop=6.5e-6, seed=5):
    """Tone plus harmonics given as order to amplitude relative to the tone, on uneven steps."""
    steps = np.random.default_rng(seed).uniform(0.2e-9, 1e-9, int(stop / 0.6e-9))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop]
    omega = 2 * np.pi * FREQ
    signal = 3e-6 + amplitude * np.sin(omega * time + 0.3)
    for order, relative in harmonics.items():
        signal += relative * amplitude * np.cos(order * omega * time + 0.7 * order)
    write_wave(path, {"time": time, "i(vout)": signal})


def measure(run, *extra):
    return run("thd", "thd.dat", "i(vout)", "--start", "1u", "--cycles", 4, *extra)


def test_known_distortion(run, tmp_path):
    total = 10 ** (-50 / 20)
    sine_file(tmp_path / "thd.dat", {2: 0.6 * total, 3: 0.8 * total})
    assert measure(run).figure("thd_dbc") == pytest.approx(-50, abs=0.1)


def test_single_harmonic_above_ninth_is_ignored(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {5: 10 ** (-40 / 20), 11: 10 ** (-20 / 20)})
    assert measure(run, "--cycles", 5).figure("thd_dbc") == pytest.approx(-40, abs=0.1)


def test_pure_sine(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {})
    assert measure(run).figure("thd_dbc") < -100


def test_wrong_tone_frequency_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {2: 0.01})
    result = measure(run, "--freq", "0.5e6")
    assert result.returncode != 0 and not result.figures


def test_record_too_short_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {2: 0.01})
    result = measure(run, "--cycles", 6)
    assert result.returncode != 0 and not result.figures
    assert "cycles" in result.stderr


def test_flat_signal_fails(run, tmp_path):
    sine_file(tmp_path / "thd.dat", {}, amplitude=0.0)
    result = measure(run)
    assert result.returncode != 0 and not result.figures
