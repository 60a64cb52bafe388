# ==============================================================================
# test_agreement.py : model agreement and wake-up figures
# ==============================================================================
import math

import numpy as np
import pytest

from model import agreement, loop
from model.ntf import CLOCK_HZ, PERIOD

CLOCKS = 512
TONE = CLOCK_HZ - (CLOCKS // 4 + 3) * CLOCK_HZ / CLOCKS
DESIGN = loop.design(q=80.0)
FULL_SCALE = loop.full_scale_volts(DESIGN)


def bench_bits(level, clocks=CLOCKS, design=DESIGN, seed=101, settle=1024):
    """A bitstream standing in for the transistors, from the model with its own seed."""
    record = loop.simulate(design, clocks, level * FULL_SCALE, TONE, phase=0.3,
                           lookahead_filter=agreement.PRODUCT_FILTER, seed=seed, settle=settle)
    return (record.dout + 1) // 2


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def test_model_agrees_with_itself():
    found = agreement.agreement(bench_bits(0.5), 0.5 * FULL_SCALE, TONE, DESIGN, loop.Impairments())
    assert found.agree_tone_db < 0.2
    assert found.agree_noise_db < 1.5
    assert found.tone_dbfs == pytest.approx(-6.5, abs=0.3)


def test_half_amplitude_shows_six_db():
    # the bitstream carries half the tone that the model is told
    found = agreement.agreement(bench_bits(0.25), 0.5 * FULL_SCALE, TONE, DESIGN, loop.Impairments())
    assert found.agree_tone_db == pytest.approx(6.0, abs=0.5)
    assert found.model_tone_dbfs > found.tone_dbfs

    reverse = agreement.agreement(bench_bits(0.5), 0.25 * FULL_SCALE, TONE, DESIGN, loop.Impairments())
    assert reverse.agree_tone_db == pytest.approx(6.0, abs=0.5)
    assert reverse.model_tone_dbfs < reverse.tone_dbfs


def test_noisier_bitstream_shows_in_noise():
    noisy = loop.Impairments(input_noise=10e-6)
    record = loop.simulate(DESIGN, CLOCKS, 0.5 * FULL_SCALE, TONE, lookahead_filter=agreement.PRODUCT_FILTER,
                           impairments=noisy, seed=7)
    found = agreement.agreement((record.dout + 1) // 2, 0.5 * FULL_SCALE, TONE, DESIGN, loop.Impairments())
    assert found.noise_dbfs > found.model_noise_dbfs + 3.0
    assert found.agree_noise_db == pytest.approx(found.noise_dbfs - found.model_noise_dbfs)

    # the same two, the other way round
    reverse = agreement.agreement(bench_bits(0.5), 0.5 * FULL_SCALE, TONE, DESIGN, noisy)
    assert reverse.model_noise_dbfs > reverse.noise_dbfs + 3.0
    assert reverse.agree_noise_db == pytest.approx(reverse.model_noise_dbfs - reverse.noise_dbfs)


@pytest.mark.parametrize("dout, amplitude, frequency", [
    (np.full(CLOCKS, 2), 0.05, TONE),                 # not bits
    (np.zeros(32, dtype=int), 0.05, TONE),            # too short
    (None, -0.05, TONE),
    (None, math.nan, TONE),
    (None, 0.05, 0.0),
])
def test_agreement_refuses_garbled_input(dout, amplitude, frequency):
    bits = bench_bits(0.5) if dout is None else dout
    with pytest.raises(ValueError):
        agreement.agreement(bits, amplitude, frequency, DESIGN, loop.Impairments())


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def hann_fill_clocks(tolerance_db=agreement.WAKE_TOLERANCE_DB, window=agreement.WAKE_WINDOW):
    """Tone clocks a window must hold before a silent lead-in costs less than the tolerance."""
    taper = np.hanning(window + 1)[:-1]
    filled = np.cumsum(taper[::-1]) / taper.sum()
    return int(np.argmax(filled >= 10 ** (-tolerance_db / 20))) + 1


def test_sliding_estimate_reads_the_tone():
    estimate = agreement.sliding_tone_dbfs(bench_bits(0.5, clocks=1024), TONE)
    assert estimate.size == 1024 - agreement.WAKE_WINDOW + 1
    assert np.median(estimate) == pytest.approx(-6.5, abs=0.4)


def test_wake_after_silent_lead_in():
    silent = 200
    bits = np.concatenate([np.zeros(silent, dtype=int), bench_bits(0.5, clocks=1024)])
    expected = (silent + hann_fill_clocks()) * PERIOD * 1e6
    assert agreement.wake_us(bits, TONE) == pytest.approx(expected, abs=12 * PERIOD * 1e6)


def test_wake_waits_for_a_late_drop():
    bits = bench_bits(0.5, clocks=1600)
    bits[600:700] = 0
    expected = (700 + hann_fill_clocks()) * PERIOD * 1e6
    assert agreement.wake_us(bits, TONE) == pytest.approx(expected, abs=12 * PERIOD * 1e6)


def test_wake_refuses_a_record_that_never_settles():
    bits = bench_bits(0.5, clocks=1024)
    bits[-120:] = 1
    with pytest.raises(agreement.NotSettled):
        agreement.wake_us(bits, TONE)


def test_wake_refuses_short_or_garbled_records():
    with pytest.raises(ValueError):
        agreement.wake_us(bench_bits(0.5, clocks=CLOCKS), TONE)
    bits = bench_bits(0.5, clocks=1024).astype(float)
    bits[10] = 0.5
    with pytest.raises(ValueError):
        agreement.wake_us(bits, TONE)


@pytest.mark.xfail(strict=True, reason="listed miss: F00h and F80h keep |c| below one, so v = x without "
                   "rounding; active words overloaded the model (066h, 100h), flipped x in the model 1.5 to 2.6 "
                   "times as often as on the transistors at slow (05Ah and 0DAh, 073h and 0DAh, 073h and 0CDh), "
                   "or, with the window dated from the sampling instant, read a wake-up of 1.56 us at fast "
                   "(073h and 0DAh)")
def test_product_words_are_active_without_rounding():
    design = loop.design(q=160.0)
    words = agreement.PRODUCT_FILTER
    exact = loop.Filter(words.fn2, words.fd2)
    for setting in (exact, words):
        record = loop.simulate(design, 8192, 0.5 * loop.full_scale_volts(design), TONE, lookahead_filter=setting,
                               seed=1)
        assert np.count_nonzero(record.dout != record.dx) > 0.05 * record.dout.size
        assert record.max_y < 4.0
