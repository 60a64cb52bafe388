# ==============================================================================
# test_ring.py : ring-down figures and the kicked-minus-plain record
# ==============================================================================
import math

import numpy as np
import pytest

from model import ring

F0 = 240e6
START = 41e-9
STEP = 20e-12


def record(q, last, floor=0.0, line=0.0, grow=False, amplitude=0.02):
    """A ring from START, optionally settling on a floor and riding on a 160 MHz line."""
    time = np.arange(0.0, START + (last + 2) / F0, STEP)
    after = np.clip(time - START, 0.0, None)
    sign = -1.0 if grow else 1.0
    envelope = amplitude * np.exp(-sign * math.pi * F0 * after / q)
    envelope = np.maximum(envelope, floor * amplitude)
    ringing = np.where(time >= START, envelope * np.sin(2 * math.pi * F0 * after), 0.0)
    forced = line * np.sin(2 * math.pi * 160e6 * time)
    return time, ringing + forced, forced


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("q", [30.0, 80.0, 160.0])
def test_known_decay(q):
    last = ring.record_cycles(q)
    time, signal, _ = record(q, last)
    result = ring.ring_figures(time, signal, F0, START, last)
    assert result.q == pytest.approx(q, rel=0.02)
    assert result.tail == pytest.approx(math.exp(-math.pi * 95 / q), rel=0.05)
    assert result.decayed


def test_clean_high_q_decay_passes():
    last = ring.record_cycles(300.0)
    time, signal, _ = record(300.0, last)
    result = ring.ring_figures(time, signal, F0, START, last)
    assert result.q == pytest.approx(300.0, rel=0.02)
    assert result.tail == pytest.approx(math.exp(-math.pi * 95 / 300), rel=0.05)
    assert result.tail < 0.5
    assert result.decayed


def test_decay_onto_a_floor_fails():
    last = ring.record_cycles(80.0)
    time, signal, _ = record(80.0, last, floor=0.1)
    result = ring.ring_figures(time, signal, F0, START, last)
    assert result.tail > 0.9
    assert not result.decayed


def test_ring_longer_than_the_record_fails():
    last = ring.record_cycles(80.0)
    time, signal, _ = record(160.0, last)
    result = ring.ring_figures(time, signal, F0, START, last)
    assert not result.decayed
    assert result.tail >= 1.0


def test_floor_under_one_percent_is_a_ring_down():
    last = ring.record_cycles(80.0)
    time, signal, _ = record(80.0, last, floor=0.003)
    result = ring.ring_figures(time, signal, F0, START, last)
    assert result.tail < 0.5
    assert result.decayed


def test_growing_ring_fails_every_figure():
    time, signal, _ = record(100.0, 120, grow=True, amplitude=1e-4)
    result = ring.ring_figures(time, signal, F0, START, 120)
    assert result.q < 0
    assert result.tail > 1
    assert not result.decayed


def test_forced_line_minus_plain_run_reads_the_ring():
    last = ring.record_cycles(160.0)
    time, kicked, forced = record(160.0, last, line=0.005)
    _, difference = ring.difference((time, kicked), (time, forced))
    result = ring.ring_figures(time, difference, F0, START, last)
    assert result.q == pytest.approx(160.0, rel=0.02)
    assert result.decayed

    # the line alone, not subtracted, reads as a floor
    assert not ring.ring_figures(time, kicked, F0, START, last).decayed


# ------------------------------------------------------------------------------
# Record length and refusals
# ------------------------------------------------------------------------------
def test_record_cycles():
    assert ring.record_cycles(160.0) == 5 + math.ceil(160 * math.log(100) / math.pi) + 5
    assert ring.record_cycles(5.0) == 105
    assert ring.record_cycles(1e4) == ring.MAX_CYCLES
    with pytest.raises(ValueError):
        ring.record_cycles(-40.0)


def test_refuses_short_or_garbled_records():
    time, signal, _ = record(80.0, 60)
    with pytest.raises(ValueError):
        ring.ring_figures(time, signal, F0, START, 60)
    time, signal, _ = record(80.0, 120)
    with pytest.raises(ValueError):
        ring.ring_figures(time, signal, F0, START, 200)
    with pytest.raises(ValueError):
        ring.ring_figures(time[::-1], signal, F0, START, 120)
    with pytest.raises(ValueError):
        ring.ring_figures(time, signal[:-1], F0, START, 120)
    with pytest.raises(ValueError):
        ring.ring_figures(time, np.zeros_like(signal), F0, START, 120)


def test_difference_refuses_other_grids():
    time = np.arange(0.0, 1e-7, STEP)
    with pytest.raises(ValueError):
        ring.difference((time, time), (time[:-1], time[:-1]))
    with pytest.raises(ValueError):
        ring.difference((time, time), (time + STEP / 2, time))


# ------------------------------------------------------------------------------
# Damped modes of one kicked run
# ------------------------------------------------------------------------------
def test_least_damped_reads_the_ring_beside_the_line():
    time, kicked, _ = record(160.0, 70, line=0.02, amplitude=0.012)
    mode = ring.least_damped(time, kicked, START + 5 / F0, F0)
    assert mode.f0_hz == pytest.approx(F0, rel=1e-3)
    assert mode.q == pytest.approx(160.0, rel=0.03)
    assert ring.window_ratio(mode.q) == pytest.approx(math.exp(-math.pi * 95 / 160), rel=0.05)


def test_least_damped_picks_a_sustained_mode_in_either_order():
    time = np.arange(0.0, 300e-9, STEP)
    decaying = 0.01 * np.exp(-math.pi * 235e6 * time / 50) * np.sin(2 * math.pi * 235e6 * time)
    sustained = 0.004 * np.sin(2 * math.pi * 244e6 * time + 0.3)
    for first, second in ((decaying, sustained), (sustained, decaying)):
        mode = ring.least_damped(time, first + second, 0.0, F0)
        assert mode.f0_hz == pytest.approx(244e6, rel=2e-3)
        assert abs(mode.q) > 1e3
        assert ring.window_ratio(mode.q) > 0.5


def test_window_ratio():
    assert ring.window_ratio(430.0) == pytest.approx(0.5, abs=0.002)
    assert ring.window_ratio(-100.0) > 1
    assert ring.window_ratio(math.inf) == 1.0


def test_least_damped_refuses_a_record_modes_do_not_describe():
    generator = np.random.default_rng(3)
    time = np.arange(0.0, 300e-9, STEP)
    signal = 0.01 * np.sin(2 * math.pi * F0 * time) + 0.01 * generator.standard_normal(time.size)
    with pytest.raises(ValueError):
        ring.least_damped(time, signal, 0.0, F0)
    with pytest.raises(ValueError):
        ring.least_damped(time[:5], signal[:5], 0.0, F0)
