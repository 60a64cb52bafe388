# ==============================================================================
# test_model_bench.py : worst-tone pick and tone set of the model bench
# ==============================================================================
import math

import numpy as np
import pytest

from benches import model as bench
from model import spectrum


def test_worst_in_both_orders():
    assert bench.worst([47.0, 41.5, 45.0]) == (41.5, 1)
    assert bench.worst([45.0, 41.5, 47.0]) == (41.5, 1)
    assert bench.worst([41.5, 47.0]) == (41.5, 0)
    assert bench.worst([47.0, 41.5]) == (41.5, 1)


@pytest.mark.parametrize("figures", [[], [45.0, math.nan], [45.0, -math.inf], [[45.0, 46.0]]])
def test_worst_refuses_garbled_figures(figures):
    with pytest.raises(ValueError):
        bench.worst(figures)


def test_tones_are_coherent_and_inside_the_band():
    resolution = spectrum.CLOCK_HZ / bench.CLOCKS
    for offset in bench.TONE_OFFSETS:
        frequency = bench.tone_frequency(offset)
        assert abs(frequency - 240e6) < spectrum.SNDR_BANDWIDTH / 2 - spectrum.TONE_BINS * resolution
        bins = spectrum.alias(frequency) / resolution
        assert bins == pytest.approx(round(bins), abs=1e-6)
    assert len(set(bench.TONE_OFFSETS)) == len(bench.TONE_OFFSETS)
    assert np.sign(bench.TONE_OFFSETS).tolist().count(1) == len(bench.TONE_OFFSETS) // 2
