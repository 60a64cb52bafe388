# ==============================================================================
# ntf.py : equivalent discrete-time loop and its coefficients
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg

CLOCK_HZ = 320e6
PERIOD = 1.0 / CLOCK_HZ
CENTRE_HZ = 240e6


# ------------------------------------------------------------------------------
# DAC window
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pulse:
    """DAC drive window, in seconds after the comparator sample that decided v."""

    start: float = PERIOD / 2
    width: float = PERIOD / 2

    @property
    def end(self):
        return self.start + self.width

    def check(self, period=PERIOD):
        if not (math.isfinite(self.start) and math.isfinite(self.width)):
            raise ValueError(f"DAC window {self} is not finite")
        if self.start < 0.0 or self.width <= 0.0:
            raise ValueError(f"DAC window {self} must start after its sample and have a width")
        if self.end > 2.0 * period:
            raise ValueError(f"DAC window {self} reaches past the second sample")
        return self


def pulse_content(pulse=Pulse(), frequency=CENTRE_HZ, period=PERIOD):
    """Complex amplitude at `frequency` of the DAC waveform for a unit tone in v."""
    omega = 2.0 * math.pi * frequency
    spectrum = (np.exp(-1j * omega * pulse.start) - np.exp(-1j * omega * pulse.end)) / (1j * omega)
    return complex(spectrum / period)


# ------------------------------------------------------------------------------
# Resonator poles and the target NTF
# ------------------------------------------------------------------------------
def pole_terms(q):
    """alpha and beta of the poles w0 (alpha +- j beta)."""
    if math.isinf(q):
        return 0.0, 1.0
    if not abs(q) > 0.5:
        raise ValueError(f"Q = {q} gives no complex resonator poles")
    return -1.0 / (2.0 * q), math.sqrt(1.0 - 1.0 / (4.0 * q * q))


def target_ntf(q, f0=CENTRE_HZ, period=PERIOD):
    """1 - 2 cos(beta w0 Ts) exp(alpha w0 Ts) z^-1 + exp(2 alpha w0 Ts) z^-2."""
    alpha, beta = pole_terms(q)
    angle = 2.0 * math.pi * f0 * period
    return np.array([
        1.0,
        -2.0 * math.cos(beta * angle) * math.exp(alpha * angle),
        math.exp(2.0 * alpha * angle),
    ])


# ------------------------------------------------------------------------------
# Exact discretisation
# ------------------------------------------------------------------------------
def window_integral(matrix, vector, duration):
    """Integral of expm(matrix t) @ vector over 0 <= t <= duration."""
    size = matrix.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = matrix
    augmented[:size, size] = vector
    return scipy.linalg.expm(augmented * duration)[:size, size]


def window_gains(matrix, dac, pulse, period=PERIOD):
    """State added at the next sample and at the one after by a unit DAC pulse.

    A window that runs past the next sample leaves its tail to the sample after,
    which a and b cannot cancel (it shows as a z^-3 residue).
    """
    pulse.check(period)
    now = np.zeros(matrix.shape[0])
    later = np.zeros(matrix.shape[0])

    first_end = min(pulse.end, period)
    if first_end > pulse.start:
        now = scipy.linalg.expm(matrix * (period - first_end)) @ window_integral(
            matrix, dac, first_end - pulse.start)

    second_start = max(pulse.start, period)
    if pulse.end > second_start:
        later = scipy.linalg.expm(matrix * (2.0 * period - pulse.end)) @ window_integral(
            matrix, dac, pulse.end - second_start)
    return now, later


def discrete_loop(matrix, dac, row, pulse=Pulse(), period=PERIOD):
    """Loop gain L(z) = (n1 z^-1 + n2 z^-2 + n3 z^-3) / (1 + d1 z^-1 + d2 z^-2).

    `row` reads the comparator input from the state, `dac` is the state
    derivative per unit of DAC drive.  Returns (numerator [n1, n2, n3],
    denominator [1, d1, d2]).
    """
    transition = scipy.linalg.expm(matrix * period)
    now, later = window_gains(matrix, dac, pulse, period)

    # adj(zI - Phi) = z I + (Phi - tr(Phi) I) for a 2x2 state
    trace = np.trace(transition)
    shifted = transition - trace * np.eye(2)
    numerator = np.array([
        row @ now,
        row @ shifted @ now + row @ later,
        row @ shifted @ later,
    ])
    denominator = np.array([1.0, -trace, np.linalg.det(transition)])
    return numerator, denominator


def closed_loop_ntf(numerator, denominator):
    """NTF = 1 / (1 + L) as (numerator, denominator) in powers of z^-1."""
    poles = np.array([1.0, denominator[1] + numerator[0],
                      denominator[2] + numerator[1], numerator[2]])
    return np.asarray(denominator, dtype=float), poles


# ------------------------------------------------------------------------------
# Normalised resonator Hf(s) = (a w0 s + b w0^2) / (s^2 + w0/Q s + w0^2)
# ------------------------------------------------------------------------------
def normalised_resonator(q, f0=CENTRE_HZ):
    """State matrix, DAC vector and the rows that read the a and b terms."""
    omega = 2.0 * math.pi * f0
    damping = 0.0 if math.isinf(q) else omega / q
    matrix = np.array([[0.0, 1.0], [-omega * omega, -damping]])
    dac = np.array([0.0, 1.0])
    row_a = np.array([0.0, omega])
    row_b = np.array([omega * omega, 0.0])
    return matrix, dac, row_a, row_b


def loop_ntf(q, a, b, pulse=Pulse(), f0=CENTRE_HZ, period=PERIOD):
    """NTF of the loop with coefficients a, b as (numerator, denominator) in z^-1."""
    matrix, dac, row_a, row_b = normalised_resonator(q, f0)
    gain = discrete_loop(matrix, dac, a * row_a + b * row_b, pulse, period)
    return closed_loop_ntf(*gain)


def solve_coefficients(q, pulse=Pulse(), f0=CENTRE_HZ, period=PERIOD):
    """a and b that make the NTF denominator 1 in its z^-1 and z^-2 terms.

    Returns (a, b, residue) where residue is the z^-3 term left in the
    denominator.  It is zero when the window ends by the next sample.
    """
    matrix, dac, row_a, row_b = normalised_resonator(q, f0)
    from_a, denominator = discrete_loop(matrix, dac, row_a, pulse, period)
    from_b, _ = discrete_loop(matrix, dac, row_b, pulse, period)

    system = np.array([[from_a[0], from_b[0]], [from_a[1], from_b[1]]])
    wanted = -np.asarray(denominator[1:])
    a, b = np.linalg.solve(system, wanted)
    residue = a * from_a[2] + b * from_b[2]
    return float(a), float(b), float(residue)


# ------------------------------------------------------------------------------
# Frequency responses
# ------------------------------------------------------------------------------
def evaluate(coefficients, frequency, period=PERIOD):
    """Polynomial in z^-1 at z = exp(j 2 pi f Ts)."""
    inverse = np.exp(-2j * math.pi * frequency * period)
    return complex(np.polyval(np.asarray(coefficients)[::-1], inverse))


def ntf_response(numerator, denominator, frequency, period=PERIOD):
    return evaluate(numerator, frequency, period) / evaluate(denominator, frequency, period)


def in_band_gain(numerator, denominator, frequency=CENTRE_HZ, period=PERIOD):
    """|L / (1 + L)| = |1 - NTF|, the bitstream tone per unit of matched input.

    It is exp(-3 pi / 2Q) at the centre for the target NTF, because the loop
    gain stays finite there when Q is finite.
    """
    return abs(1.0 - ntf_response(numerator, denominator, frequency, period))
