import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import model_fit as fit  # noqa: E402
from wavefile import WaveError  # noqa: E402

LAW = [np.log(40e-6), -4.8, -5.6, 0.6]
DV = np.linspace(-0.3, 0.24, 10)


def law(dv):
    return np.exp(LAW[0] + LAW[1] * dv + LAW[2] * dv ** 2 + LAW[3] * dv ** 3)


def test_log_cubic_recovers_law():
    coefficients = fit.log_cubic(DV, law(DV), "law")
    assert coefficients == pytest.approx(LAW, rel=1e-6)


def test_log_cubic_rejects_negative_level():
    values = law(DV)
    values[3] = -values[3]
    with pytest.raises(WaveError):
        fit.log_cubic(DV, values, "law")


def test_log_cubic_rejects_few_levels():
    with pytest.raises(WaveError):
        fit.log_cubic(DV[:4], law(DV[:4]), "law")


def test_log_cubic_rejects_a_kink():
    values = law(DV)
    values[5] *= 1.1
    with pytest.raises(WaveError):
        fit.log_cubic(DV, values, "law")


def test_solve_falling_finds_known_point():
    target = law(0.1)
    assert fit.solve_falling(LAW, target, -0.3, 0.24) == pytest.approx(0.1, abs=1e-9)


def test_solve_falling_rejects_target_outside_range():
    with pytest.raises(WaveError):
        fit.solve_falling(LAW, law(-0.4), -0.3, 0.24)
    with pytest.raises(WaveError):
        fit.solve_falling(LAW, law(0.3), -0.3, 0.24)


@pytest.mark.parametrize("final", [0.12, -0.08])
def test_settling_recovers_delay_and_tau(final):
    time = np.linspace(0, 2e-6, 4001)
    start, delay, tau = 0.5e-6, 40e-9, 150e-9
    moving = np.clip(time - start - delay, 0, None)
    value = final * (1 - np.exp(-moving / tau))
    found_delay, found_tau = fit.settling(time, value, start, final)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_delay == pytest.approx(delay + tau * np.log(1 / 0.98), abs=2e-9)


def test_settling_rejects_a_loop_that_never_moves():
    time = np.linspace(0, 2e-6, 401)
    with pytest.raises(WaveError):
        fit.settling(time, np.zeros_like(time), 0.5e-6, 0.1)


def sine_record(lag=0.0):
    time = np.linspace(0, 1e-6, 2001)
    vin = 0.5 * np.sin(2 * np.pi * 1e6 * time)
    shifted = 0.5 * np.sin(2 * np.pi * 1e6 * (time - lag))
    iout = 40e-6 * (shifted + 0.01 * shifted ** 2 - 0.02 * shifted ** 3 + 0.005 * shifted ** 5) + 1e-7
    return time, vin, iout


def test_static_terms_known_polynomial():
    hd2, hd3, hd5 = fit.static_terms(*sine_record())
    assert (hd2, hd3, hd5) == pytest.approx((0.01, -0.02, 0.005), rel=1e-4)


def test_static_terms_ignore_a_lag():
    hd2, hd3, hd5 = fit.static_terms(*sine_record(lag=2e-9))
    assert hd3 == pytest.approx(-0.02, abs=1e-3)


def test_static_terms_sign_of_slope():
    time, vin, iout = sine_record()
    with pytest.raises(WaveError):
        fit.static_terms(time, vin, -iout)


def test_static_terms_reject_small_input():
    time, vin, iout = sine_record()
    with pytest.raises(WaveError):
        fit.static_terms(time, 0.1 * vin, iout)


def test_slope_of_a_line():
    time = np.linspace(0, 1e-6, 101)
    assert fit.slope(time, 3.0 + 2e3 * time, 0, 1e-6) == pytest.approx(2e3, rel=1e-9)


@pytest.mark.parametrize("values", [[0.5, -2.0, 1.0], [1.0, -2.0, 0.5], [-2.0, 1.0, 0.5]])
def test_worst_by_magnitude_keeps_sign_in_any_order(values):
    assert fit.worst_by_magnitude(values) == -2.0


def test_worst_by_magnitude_rejects_empty():
    with pytest.raises(WaveError):
        fit.worst_by_magnitude([])


def test_quadratic_through_three_points():
    x = [-0.7, 0.0, 0.7]
    y = [1 + 2 * v + 3 * v * v for v in x]
    assert fit.quadratic_through(x, y) == pytest.approx([1, 2, 3], rel=1e-9)
    assert fit.quadratic_through([0.2], [5.0]) == [5.0, 0.0, 0.0]


def test_rough_crossing_on_a_falling_law():
    assert fit.rough_crossing(DV, law(DV), law(0.0)) == pytest.approx(0.0, abs=0.01)


def test_rough_crossing_past_a_bent_end():
    levels = law(DV)
    levels[0] = 0.98 * levels[1]
    assert fit.rough_crossing(DV, levels, law(0.0)) == pytest.approx(0.0, abs=0.01)


def test_rough_crossing_rejects_rising_levels_and_outside_target():
    with pytest.raises(WaveError):
        fit.rough_crossing(DV, law(DV)[::-1], law(0.0))
    with pytest.raises(WaveError):
        fit.rough_crossing(DV, law(DV), law(-0.5))
