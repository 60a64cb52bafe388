# ==============================================================================
# test_wholeloop.py : bit sampling, DAC edge figures and filter word pins
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from model import spice, wholeloop

PERIOD = wholeloop.CLOCK_PERIOD


def clock_and_bits(bits, step=10e-12):
    time = np.arange(0, (len(bits) + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 1.2, 0.0)
    index = np.minimum((time // PERIOD).astype(int), len(bits) - 1)
    # each bit appears 0.4 ns after the falling edge and holds to the next one
    shifted = np.where(phase >= PERIOD / 2 + 0.4e-9, index, index - 1)
    signal = np.where(shifted >= 0, np.asarray(bits)[np.maximum(shifted, 0)], 0) * 1.2
    return time, clock, signal


def test_sample_bits_reads_each_period_once():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, clock, signal = clock_and_bits(bits)
    sampled, rising = wholeloop.sample_bits(time, signal, clock, 0.6)
    assert sampled.tolist() == bits[:len(sampled)]
    assert np.allclose(np.diff(rising), PERIOD, atol=20e-12)


def test_sample_bits_refuses_a_record_without_edges():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError):
        wholeloop.sample_bits(time, np.zeros_like(time), np.zeros_like(time), 0.6)


def test_edge_figures_spread_and_count():
    rising = np.arange(0, 10) * PERIOD
    time = np.arange(0, 10 * PERIOD, 5e-12)
    phase = np.mod(time, PERIOD)
    steady = np.where((phase >= PERIOD / 2 + 0.4e-9) | (phase < 0.4e-9), 0.0, 1.2)
    spread, count = wholeloop.edge_figures(time, [steady], rising, 0.6)
    assert spread < 11
    assert count == 2

    # one period with a glitch and one late edge
    glitch = steady.copy()
    glitch[(time > 3 * PERIOD + 2.2e-9) & (time < 3 * PERIOD + 2.3e-9)] = 1.2
    late = (time > 5 * PERIOD + 0.4e-9) & (time < 5 * PERIOD + 0.45e-9)
    glitch[late] = 0.0
    spread, count = wholeloop.edge_figures(time, [glitch], rising, 0.6)
    assert count == 4
    assert spread > 40


def test_word_pins_two_complement():
    sources, pins = wholeloop.word_pins("fn2", -256, 1.2)
    assert pins.split()[0] == "fn2_11"
    levels = [float(line.split()[-1]) for line in sources.splitlines()]
    assert levels == [1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        wholeloop.word_pins("fd2", 2048, 1.2)


def test_filter_delay_per_corner():
    def corner(name):
        return spice.Corner(name, "", 1.2, 1.2, 27.0, Path("h"), Path("n"), Path("d"))

    assert wholeloop.filter_delay(corner("slow")) == pytest.approx(0.96e-9)
    assert wholeloop.filter_delay(corner("fast")) == pytest.approx(0.42e-9)
    assert wholeloop.filter_delay(corner("fast")) < wholeloop.filter_delay(corner("tt")) \
        < wholeloop.filter_delay(corner("slow"))
    with pytest.raises(ValueError):
        wholeloop.filter_delay(corner("nokit"))


def test_filter_delay_of_a_crossed_corner_follows_its_process():
    def corner(name, process):
        return spice.Corner(name, process, 1.08, 1.08, 85.0, Path("h"), Path("n"), Path("d"))

    assert wholeloop.filter_delay(corner("ss_hot", "ss")) == pytest.approx(0.96e-9)
    assert wholeloop.filter_delay(corner("ff_low", "ff")) == pytest.approx(0.42e-9)
    with pytest.raises(ValueError):
        wholeloop.filter_delay(corner("ss_hot", "nokit"))
