# ==============================================================================
# test_spectrum.py : bitstream figures known answers
# ==============================================================================
import math

import numpy as np
import pytest

from model import spectrum
from model.ntf import CLOCK_HZ


def shaped_bits(signal, notch=True, dither=0.0, seed=7):
    """One-bit error feedback with NTF 1 + z^-2 (notch at fs/4) or 1 - z^-2."""
    sign = 1.0 if notch else -1.0
    shake = np.random.default_rng(seed).uniform(-dither, dither, signal.size)
    error = np.zeros(2)
    bits = np.empty(signal.size)
    for n, value in enumerate(signal):
        wanted = value + sign * error[1]
        bits[n] = 1.0 if wanted + shake[n] >= 0.0 else -1.0
        error[1] = error[0]
        error[0] = bits[n] - wanted
    return bits


def sine(clocks, amplitude, cycles, phase=0.3):
    return amplitude * np.cos(2.0 * math.pi * cycles * np.arange(clocks) / clocks + phase)


def input_frequency(cycles, clocks):
    return CLOCK_HZ - cycles * CLOCK_HZ / clocks


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
def test_square_wave_at_quarter_clock():
    # 1, 1, -1, -1 is sqrt(2) cos(pi n / 2 - pi / 4)
    frequency, level = spectrum.tone(np.tile([1, 1, -1, -1], 1024))
    assert frequency == pytest.approx(240e6, abs=1.0)
    assert level == pytest.approx(3.0103, abs=0.01)


@pytest.mark.parametrize("cycles", [4096 + 37, 4096 + 37.37])
def test_shaped_tone_amplitude(cycles):
    clocks = 2 ** 14
    bits = shaped_bits(sine(clocks, 0.5, cycles))
    frequency, level = spectrum.tone(bits)
    assert level == pytest.approx(-6.0206, abs=0.1)
    assert frequency == pytest.approx(input_frequency(cycles, clocks), abs=0.2 * CLOCK_HZ / clocks)


def test_zero_one_bits_match_signs():
    bits = shaped_bits(sine(4096, 0.4, 1024 + 9))
    assert spectrum.tone((bits + 1) / 2) == spectrum.tone(bits)


@pytest.mark.parametrize("strong, weak", [(0.3, 0.15), (0.15, 0.3)])
def test_tone_picks_stronger_in_both_orders(strong, weak):
    clocks = 2 ** 14
    low, high = 4096 - 23, 4096 + 29
    bits = shaped_bits(sine(clocks, strong, low) + sine(clocks, weak, high, 1.1))
    frequency, level = spectrum.tone(bits)
    expected = low if strong > weak else high
    assert frequency == pytest.approx(input_frequency(expected, clocks), abs=CLOCK_HZ / clocks)
    assert level == pytest.approx(20.0 * math.log10(max(strong, weak)), abs=0.2)


def test_tone_at_given_frequency():
    clocks = 2 ** 14
    bits = shaped_bits(sine(clocks, 0.3, 4096 - 23) + sine(clocks, 0.1, 4096 + 29, 1.1))
    _, level = spectrum.tone(bits, frequency=input_frequency(4096 + 29, clocks))
    assert level == pytest.approx(-20.0, abs=0.3)


# ------------------------------------------------------------------------------
# Noise, SNDR and notch
# ------------------------------------------------------------------------------
def test_white_bits_noise_floor():
    # a random +-1 stream spreads power 1 evenly over 160 MHz
    bits = np.where(np.random.default_rng(5).random(2 ** 16) < 0.5, 1, -1)
    assert spectrum.noise_dbfs(bits) == pytest.approx(10.0 * math.log10(40 / 160 / 0.5), abs=0.3)
    assert spectrum.noise_dbfs(bits, half_width=1e6) == pytest.approx(
        10.0 * math.log10(2 / 160 / 0.5), abs=0.6)
    assert spectrum.notch_db(bits) == pytest.approx(0.0, abs=1.0)


def test_dithered_sine_sndr():
    # sign(s + d), d uniform on [-1, 1], is s plus white noise of power 1 - A^2 / 2
    clocks, amplitude = 2 ** 16, 0.5
    rng = np.random.default_rng(0)
    signal = sine(clocks, amplitude, clocks // 4 + 13)
    bits = np.where(signal + rng.uniform(-1.0, 1.0, clocks) >= 0.0, 1, -1)
    noise = (1.0 - amplitude ** 2 / 2) * 2e6 / (CLOCK_HZ / 2)
    expected = 10.0 * math.log10(amplitude ** 2 / 2 / noise)
    assert spectrum.sndr_db(bits) == pytest.approx(expected, abs=0.7)


# Dither whitens the error, so the density near fs/4 is |NTF|^2 against a Nyquist
# mean of 2: 4 sin^2 of the offset (a notch near 22 dB) or 4 cos^2 (-3 dB).
@pytest.mark.parametrize("notch, expected, tolerance", [(True, 24.0, 6.0), (False, -3.0, 1.0)])
def test_notch_known_answers(notch, expected, tolerance):
    bits = shaped_bits(sine(2 ** 14, 0.3, 4096 + 3), notch, dither=0.5)
    assert spectrum.notch_db(bits) == pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("notch", [True, False])
def test_notch_sign_on_512_clocks(notch):
    measured = spectrum.notch_db(shaped_bits(sine(512, 0.3, 128 + 3), notch, dither=0.5))
    assert (measured > 10.0) if notch else (measured < 0.0)


def test_shaped_noise_inside_notch_is_low():
    clocks = 2 ** 14
    notched = shaped_bits(sine(clocks, 0.5, 4096 + 37))
    peaked = shaped_bits(sine(clocks, 0.5, 4096 + 37), notch=False)
    assert spectrum.sndr_db(notched) > spectrum.sndr_db(peaked) + 20.0
    assert spectrum.noise_dbfs(notched) < spectrum.noise_dbfs(peaked) - 10.0


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [
    [],
    [1, -1] * 10,
    np.full(512, np.nan),
    np.ones((2, 512)),
    np.full(512, 0.5),
    np.tile([-1, 0, 1, 1], 128),
    np.array(["1", "-1"] * 256),
    np.ones(512) * (1 + 1j),
])
def test_garbled_bitstream_raises(bits):
    with pytest.raises(ValueError):
        spectrum.tone(bits)


def test_short_record_cannot_hold_sndr_band():
    bits = shaped_bits(sine(512, 0.5, 128 + 3))
    with pytest.raises(ValueError):
        spectrum.sndr_db(bits)


def test_band_outside_nyquist_raises():
    bits = shaped_bits(sine(4096, 0.5, 1024 + 3))
    with pytest.raises(ValueError):
        spectrum.noise_dbfs(bits, centre=150e6, half_width=20e6)


def test_tone_frequency_outside_band_raises():
    bits = shaped_bits(sine(4096, 0.5, 1024 + 3))
    with pytest.raises(ValueError):
        spectrum.tone(bits, frequency=250e6)


def test_alias():
    assert spectrum.alias(240e6) == pytest.approx(80e6)
    assert spectrum.alias(400e6) == pytest.approx(80e6)
    assert spectrum.alias(560e6) == pytest.approx(80e6)
    assert spectrum.alias(100e6) == pytest.approx(100e6)
