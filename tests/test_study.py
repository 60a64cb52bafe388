# ==============================================================================
# test_study.py : activity, cost and the damped-pole search
# ==============================================================================
import math

import numpy as np
import pytest

from model import loop, study

DESIGN = loop.design(q=49.0)
SHORT_OFFSETS = (-23, 29)


def score(worst):
    return study.Score(mean=worst + 3.0, worst=worst, dx_mean=0.0, tone=-6.0, max_c=0.0, max_y=0.0,
                       saturations=0)


# ------------------------------------------------------------------------------
# Share of clocks with v != x
# ------------------------------------------------------------------------------
def test_active_share_counts_differing_clocks():
    x = np.array([1, 1, -1, -1, 1, 1, -1, -1])
    assert study.active_share(x, x) == 0.0
    assert study.active_share(np.array([1, -1, -1, -1, 1, 1, -1, -1]), x) == pytest.approx(0.125)
    assert study.active_share(-x, x) == pytest.approx(1.0)


@pytest.mark.parametrize("v, x", [
    (np.ones(8), np.ones(6)),
    (np.ones(0), np.ones(0)),
    (np.ones((2, 4)), np.ones((2, 4))),
])
def test_active_share_rejects_garbled_records(v, x):
    with pytest.raises(ValueError):
        study.active_share(v, x)


# ------------------------------------------------------------------------------
# Cost against the filter off
# ------------------------------------------------------------------------------
def test_worst_cost_takes_the_largest_drop_in_either_order():
    off = [score(40.0), score(36.0)]
    on = [score(38.5), score(35.0)]
    assert study.worst_cost(off, on) == pytest.approx(1.5)
    assert study.worst_cost(off[::-1], on[::-1]) == pytest.approx(1.5)


def test_worst_cost_is_negative_when_the_filter_gains():
    assert study.worst_cost([score(36.0)], [score(38.0)]) == pytest.approx(-2.0)


@pytest.mark.parametrize("off, on", [
    ([score(40.0)], []),
    ([], []),
    ([score(40.0)], [score(math.nan)]),
])
def test_worst_cost_rejects_unpaired_or_missing_figures(off, on):
    with pytest.raises(ValueError):
        study.worst_cost(off, on)


# ------------------------------------------------------------------------------
# Damped-pole search
# ------------------------------------------------------------------------------
def test_former_words_are_inactive_in_floating_point():
    exact = study.sndr_figure(DESIGN, loop.Filter(-1.0, -0.5), clocks=study.SEARCH_CLOCKS, offsets=SHORT_OFFSETS)
    off = study.sndr_figure(DESIGN, clocks=study.SEARCH_CLOCKS, offsets=SHORT_OFFSETS)
    assert exact.active == 0.0
    assert exact.worst == off.worst


def test_damped_search_keeps_only_active_settings_in_cost_order():
    ranked = study.damped_search([DESIGN], fn2_grid=(-1.0, 0.45), fd2_grid=(-0.5, 0.85))
    settings = [(fn2, fd2) for _, fn2, fd2, _ in ranked]
    assert (-1.0, -0.5) not in settings
    assert (0.45, 0.85) in settings
    assert all(share > study.ACTIVE_SHARE for *_, share in ranked)
    assert [cost for cost, *_ in ranked] == sorted(cost for cost, *_ in ranked)


@pytest.mark.parametrize("fd2", [1.0, -1.0, 1.09])
def test_damped_search_refuses_undamped_poles(fd2):
    with pytest.raises(ValueError, match="undamped"):
        study.damped_search([DESIGN], fn2_grid=(0.4,), fd2_grid=(0.85, fd2))
