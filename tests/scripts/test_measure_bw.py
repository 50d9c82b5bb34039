import numpy as np
import pytest

from wave_tools import write_wave

STEP = 20e-9
RECORD = 400e-9


def single_pole_ramp(t, tau):
    """Integral of the unit step response of 1/(1 + s tau)."""
    t = np.maximum(t, 0)
    return t - tau * (1 - np.exp(-t / tau))


def two_pole_ramp(t, tau1, tau2):
    t = np.maximum(t, 0)
    return t - (tau1**2 * (1 - np.exp(-t / tau1)) - tau2**2 * (1 - np.exp(-t / tau2))) / (tau1 - tau2)


def sample_times(edge, seed=None):
    """Pre-step points, breakpoints at both edge corners, then uniform or uneven steps."""
    before = np.arange(0, STEP, 0.5e-9)
    if seed is None:
        after = np.arange(STEP, STEP + RECORD, 20e-12)
    else:
        steps = np.random.default_rng(seed).uniform(5e-12, 150e-12, int(RECORD / 50e-12))
        after = STEP + np.concatenate([[0], np.cumsum(steps)])
    return np.unique(np.round(np.concatenate([before, after, [STEP, STEP + edge]]), 15))


def step_file(path, ramp, edge, vstep=0.02, gm=80e-6, seed=None, falling=False):
    time = sample_times(edge, seed)
    vin = vstep * np.clip((time - STEP) / edge, 0, 1)
    iout = gm * vstep * (ramp(time - STEP) - ramp(time - STEP - edge)) / edge
    if falling:
        vin, iout = vstep - vin, gm * vstep - iout
    write_wave(path, {"time": time, "v(vd)": vin, "i(vout)": iout + 2e-6})


def measure(run):
    return run("bw", "bw.dat", "v(vd)", "i(vout)", STEP)


def test_single_pole(run, tmp_path):
    tau = 1 / (2 * np.pi * 30e6)
    step_file(tmp_path / "bw.dat", lambda t: single_pole_ramp(t, tau), 1e-12)
    assert measure(run).figure("bw_mhz") == pytest.approx(30, rel=0.02)


@pytest.mark.parametrize("edge", [100e-12, 8e-9])
def test_single_pole_ramp_input_uneven_steps(run, tmp_path, edge):
    tau = 1 / (2 * np.pi * 30e6)
    step_file(tmp_path / "bw.dat", lambda t: single_pole_ramp(t, tau), edge, seed=7)
    assert measure(run).figure("bw_mhz") == pytest.approx(30, rel=0.02)


def test_falling_inverting_step(run, tmp_path):
    tau = 1 / (2 * np.pi * 60e6)
    step_file(tmp_path / "bw.dat", lambda t: single_pole_ramp(t, tau), 100e-12, gm=-40e-6, seed=3, falling=True)
    assert measure(run).figure("bw_mhz") == pytest.approx(60, rel=0.02)


def test_two_poles(run, tmp_path):
    tau1, tau2 = 5e-9, 2e-9
    a, b = tau1**2, tau2**2
    omega2 = (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    expected = np.sqrt(omega2) / (2 * np.pi) / 1e6
    step_file(tmp_path / "bw.dat", lambda t: two_pole_ramp(t, tau1, tau2), 100e-12, seed=11)
    assert measure(run).figure("bw_mhz") == pytest.approx(expected, rel=0.02)


def test_no_rolloff_fails(run, tmp_path):
    step_file(tmp_path / "bw.dat", lambda t: t, 100e-12)
    result = measure(run)
    assert result.returncode != 0 and not result.figures
    assert "within 3 dB" in result.stderr


def test_zero_step_fails(run, tmp_path):
    step_file(tmp_path / "bw.dat", lambda t: 0 * t, 100e-12)
    result = measure(run)
    assert result.returncode != 0 and not result.figures
    assert "step height" in result.stderr
