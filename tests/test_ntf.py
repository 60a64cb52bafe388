# ==============================================================================
# test_ntf.py : equivalent discrete-time loop known answers
# ==============================================================================
import math

import numpy as np
import pytest
import scipy.integrate

from model import ntf
from model.ntf import PERIOD, Pulse

QUALITIES = (30.0, 40.0, 50.0, 80.0, math.inf)
INSIDE_WINDOWS = (
    Pulse(),
    Pulse(PERIOD / 2 + 60e-12, PERIOD / 2 - 60e-12),
    Pulse(0.45 * PERIOD, 0.5 * PERIOD),
)
LATE_WINDOW = Pulse(PERIOD / 2 + 60e-12, PERIOD / 2)


# ------------------------------------------------------------------------------
# Target NTF
# ------------------------------------------------------------------------------
def test_target_at_q40():
    # The z^-1 term is -2 cos(beta 3 pi / 2) r with beta = sqrt(1 - 1/4Q^2) just
    # below 1, so it is about 3 pi r / 8 Q^2 = 6.9e-4 rather than zero.
    r = math.exp(-3.0 * math.pi / 160.0)
    target = ntf.target_ntf(40.0)
    assert r == pytest.approx(0.943, abs=5e-4)
    assert target[0] == 1.0
    assert target[2] == pytest.approx(r * r, abs=1e-12)
    assert target[1] == pytest.approx(6.942e-4, abs=1e-6)
    assert abs(target[1]) < 1e-3


def test_target_at_infinite_q():
    assert ntf.target_ntf(math.inf) == pytest.approx([1.0, 0.0, 1.0], abs=1e-12)


def test_overdamped_resonator_rejected():
    with pytest.raises(ValueError):
        ntf.pole_terms(0.4)


# ------------------------------------------------------------------------------
# a and b for the measured window
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("q", QUALITIES)
@pytest.mark.parametrize("pulse", INSIDE_WINDOWS)
def test_solution_meets_target(q, pulse):
    a, b, residue = ntf.solve_coefficients(q, pulse)
    numerator, denominator = ntf.loop_ntf(q, a, b, pulse)
    assert residue == 0.0
    assert numerator == pytest.approx(ntf.target_ntf(q), abs=1e-12)
    assert denominator == pytest.approx([1.0, 0.0, 0.0, 0.0], abs=1e-12)


def test_half_period_solution_at_infinite_q():
    a, b, _ = ntf.solve_coefficients(math.inf)
    assert a == pytest.approx(-0.5, abs=1e-12)
    assert b == pytest.approx((math.sqrt(2.0) - 1.0) / 2.0, abs=1e-12)


def test_half_period_solution_at_q40():
    a, b, _ = ntf.solve_coefficients(40.0)
    assert a == pytest.approx(-0.47720, abs=1e-5)
    assert b == pytest.approx(0.19491, abs=1e-5)


def test_late_window_leaves_z3_residue():
    a, b, residue = ntf.solve_coefficients(40.0, LATE_WINDOW)
    _, denominator = ntf.loop_ntf(40.0, a, b, LATE_WINDOW)
    assert denominator[:3] == pytest.approx([1.0, 0.0, 0.0], abs=1e-12)
    assert denominator[3] == pytest.approx(residue, abs=1e-15)
    assert residue == pytest.approx(0.0384, abs=5e-4)


def test_wrong_coefficients_miss_target():
    a, b, _ = ntf.solve_coefficients(40.0)
    _, denominator = ntf.loop_ntf(40.0, a, -b)
    assert np.max(np.abs(denominator[1:])) > 0.1


# ------------------------------------------------------------------------------
# Discretisation against direct integration
# ------------------------------------------------------------------------------
def test_window_gains_match_integration():
    matrix, dac, _, _ = ntf.normalised_resonator(40.0)
    now, later = ntf.window_gains(matrix, dac, LATE_WINDOW)

    def drive(t, state, on):
        return matrix @ state + (dac if on else 0.0)

    def integrate(state, start, stop, on):
        result = scipy.integrate.solve_ivp(drive, (start, stop), state, args=(on,),
                                           rtol=1e-11, atol=1e-20, method="DOP853")
        return result.y[:, -1]

    state = np.zeros(2)
    state = integrate(state, LATE_WINDOW.start, PERIOD, True)
    assert state == pytest.approx(now, rel=1e-8)

    state = integrate(np.zeros(2), PERIOD, LATE_WINDOW.end, True)
    state = integrate(state, LATE_WINDOW.end, 2 * PERIOD, False)
    assert state == pytest.approx(later, rel=1e-8)


def test_impulse_response_is_target():
    q = 50.0
    a, b, _ = ntf.solve_coefficients(q)
    matrix, dac, row_a, row_b = ntf.normalised_resonator(q)
    row = a * row_a + b * row_b
    transition = scipy.linalg.expm(matrix * PERIOD)
    now, _ = ntf.window_gains(matrix, dac, Pulse())

    # linear quantiser v = y + e with a unit error at n = 0
    state = np.zeros(2)
    response = []
    for n in range(6):
        v = row @ state + (1.0 if n == 0 else 0.0)
        response.append(v)
        state = transition @ state - v * now
    expected = list(ntf.target_ntf(q)) + [0.0, 0.0, 0.0]
    assert response == pytest.approx(expected, abs=1e-12)


# ------------------------------------------------------------------------------
# Pulse content and in-band gain
# ------------------------------------------------------------------------------
def test_pulse_content():
    assert abs(ntf.pulse_content()) == pytest.approx(0.3921, abs=1e-4)
    assert abs(ntf.pulse_content(Pulse(0.0, PERIOD))) == pytest.approx(0.3001, abs=1e-4)


def test_in_band_gain_at_q40():
    a, b, _ = ntf.solve_coefficients(40.0)
    numerator, denominator = ntf.loop_ntf(40.0, a, b)
    assert ntf.in_band_gain(numerator, denominator) == pytest.approx(
        math.exp(-3.0 * math.pi / 80.0), abs=1e-6)


@pytest.mark.parametrize("pulse", [
    Pulse(-1e-12, PERIOD / 2), Pulse(PERIOD / 2, 0.0), Pulse(PERIOD, 1.5 * PERIOD),
    Pulse(float("nan"), PERIOD / 2),
])
def test_bad_window_rejected(pulse):
    with pytest.raises(ValueError):
        ntf.solve_coefficients(40.0, pulse)
