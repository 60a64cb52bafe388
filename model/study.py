# ==============================================================================
# study.py : ideal-loop SNDR study of the look-ahead filter
# ==============================================================================
import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from model import filter as lookahead
from model import loop, ntf, spectrum
from model.agreement import PRODUCT_FILTER
from model.ntf import CLOCK_HZ

CLOCKS = 2 ** 16
SEARCH_CLOCKS = 2 ** 15
LEVEL = 0.5                                               # -6 dBFS
VERIFY_OFFSETS = (-187, -131, -73, -19, 23, 71, 127, 181)  # bins from fs/4 in 2^16
SEARCH_OFFSETS = (-77, -23, 29, 83)                        # bins from fs/4 in 2^15
QUALITIES = (40.0, 50.0, 80.0, math.inf)
SWEEP_QUALITIES = (40.0, 50.0, 80.0, 100.0, 120.0, 160.0, 200.0, math.inf)
RANGE_QUALITIES = (30.0, 40.0, 50.0)
LEVEL_QUALITIES = (40.0, 80.0, 160.0, math.inf)
COEFFICIENT_QUALITIES = (30.0, 40.0, 50.0, 80.0, 120.0, 160.0, math.inf)
LATE_WINDOW = ntf.Pulse(ntf.PERIOD / 2 + 60e-12, ntf.PERIOD / 2)
FN2_GRID = np.round(np.arange(-1.5, 1.51, 0.1), 2)
FD2_GRID = np.round(np.arange(-0.5, 1.31, 0.1), 2)
SHORTLIST = 5
WORDS = ((10, 8), (12, 8), (14, 8), (14, 10), (None, 8))
PAPER_SETTINGS = ((0.95, 1.09), (-0.98, 1.09))
DAMPED_QUALITIES = (37.0, 49.0, 64.0)                      # in-loop Q range over the corners
DAMPED_FN2 = np.round(np.arange(0.0, 0.81, 0.05), 2)
DAMPED_FD2 = np.round(np.arange(0.5, 0.851, 0.05), 2)
ACTIVE_SHARE = 0.01
DIVERGED = 1e6
LOST_TONE = -40.0


# ------------------------------------------------------------------------------
# SNDR over a set of tones
# ------------------------------------------------------------------------------
@dataclass
class Score:
    mean: float
    worst: float
    dx_mean: float
    tone: float
    max_c: float
    max_y: float
    saturations: int
    active: float = 0.0


def active_share(dout, dx):
    """Share of clocks in which the filter's output v differs from the comparator's x."""
    dout = np.asarray(dout)
    dx = np.asarray(dx)
    if dout.ndim != 1 or dout.shape != dx.shape or dout.size == 0:
        raise ValueError("v and x must be one-dimensional records of the same, non-zero length")
    return np.count_nonzero(dout != dx) / dout.size


def tone_frequency(clocks, offset):
    """Coherent input frequency near 240 MHz, offset bins from fs/4 in the bitstream."""
    return CLOCK_HZ - (clocks // 4 + offset) * CLOCK_HZ / clocks


def sndr_figure(design, setting=loop.Filter(), impairments=loop.Impairments(), clocks=CLOCKS,
                offsets=VERIFY_OFFSETS, level=LEVEL, seed=1):
    """DOUT and DX SNDR at `level` of full scale over coherent tones in the 2 MHz band."""
    amplitude = level * loop.full_scale_volts(design)
    dout, dx, tones = [], [], []
    max_c = max_y = 0.0
    saturations = 0
    active = []
    for offset in offsets:
        frequency = tone_frequency(clocks, offset)
        record = loop.simulate(design, clocks, amplitude, frequency, lookahead_filter=setting,
                               impairments=impairments, seed=seed)
        dout.append(spectrum.sndr_db(record.dout, frequency=frequency))
        dx.append(spectrum.sndr_db(record.dx, frequency=frequency))
        tones.append(spectrum.tone(record.dout, frequency=frequency)[1])
        max_c = max(max_c, record.max_c)
        max_y = max(max_y, record.max_y)
        saturations = max(saturations, record.saturations)
        active.append(active_share(record.dout, record.dx))
    return Score(float(np.mean(dout)), float(np.min(dout)), float(np.mean(dx)),
                 float(np.mean(tones)), max_c, max_y, saturations, float(np.min(active)))


def product(fn2, fd2):
    return loop.Filter(float(fn2), float(fd2), width=lookahead.WIDTH, frac=lookahead.FRAC)


def search(design):
    """Grid settings in product words, ranked by their worst SNDR over the search tones.

    fn2 = fd2 is left out: c(n) = -fd2 c(n-2) then stays at zero from reset, which is
    the filter off.
    """
    ranked = []
    for fd2 in FD2_GRID:
        for fn2 in FN2_GRID:
            if fn2 == fd2:
                continue
            setting = product(fn2, fd2)
            score = sndr_figure(design, setting, clocks=SEARCH_CLOCKS, offsets=SEARCH_OFFSETS)
            ranked.append((score.worst, score.mean, float(fn2), float(fd2)))
    ranked.sort(reverse=True)
    return ranked


def worst_cost(off, on):
    """Largest drop of the worst tone against the filter off over paired scores (dB)."""
    off, on = list(off), list(on)
    if not off or len(off) != len(on):
        raise ValueError("the filter-off and filter-on scores must pair up")
    costs = [first.worst - second.worst for first, second in zip(off, on)]
    if not all(math.isfinite(cost) for cost in costs):
        raise ValueError(f"costs {costs} hold a non-finite value")
    return max(costs)


def damped_search(designs, fn2_grid=DAMPED_FN2, fd2_grid=DAMPED_FD2, share=ACTIVE_SHARE):
    """Active settings with damped poles, ranked by their worst-tone cost against the filter off.

    A setting is active when v differs from x in more than `share` of clocks
    on every search tone of every design with the filter in floating point, so
    that the rounding of the 12-bit words plays no part.
    """
    if any(not abs(fd2) < 1.0 for fd2 in fd2_grid):
        raise ValueError("fd2 of 1 or more leaves the filter's poles undamped")
    off = [sndr_figure(design, clocks=SEARCH_CLOCKS, offsets=SEARCH_OFFSETS) for design in designs]
    ranked = []
    for fd2 in fd2_grid:
        for fn2 in fn2_grid:
            exact = loop.Filter(float(fn2), float(fd2))
            active = min(sndr_figure(design, exact, clocks=SEARCH_CLOCKS, offsets=SEARCH_OFFSETS).active
                         for design in designs)
            if active <= share:
                continue
            on = [sndr_figure(design, product(fn2, fd2), clocks=SEARCH_CLOCKS, offsets=SEARCH_OFFSETS)
                  for design in designs]
            ranked.append((worst_cost(off, on), float(fn2), float(fd2), active))
    ranked.sort()
    return ranked


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def q_label(q):
    return "inf" if math.isinf(q) else f"{q:g}"


def decibels(ratio):
    return f"{round(20.0 * math.log10(ratio), 2) + 0.0:.2f}"


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(f"{cell:<{w}}" for cell, w in zip(header, widths)), rule]
    lines += ["  ".join(f"{str(cell):<{w}}" for cell, w in zip(row, widths)) for row in rows]
    lines += [rule, ""]
    return "\n".join(lines)


def figure(value, digits=1):
    return "diverges" if not value < DIVERGED else f"{value:.{digits}f}"


def score_row(label, q, setting, score):
    lost = score.tone < LOST_TONE
    sndr = ["no tone"] * 3 if lost else [f"{score.mean:.1f}", f"{score.worst:.1f}", f"{score.dx_mean:.1f}"]
    tone = "no tone" if lost else f"{score.tone:.2f}"
    return ([q_label(q), label, f"{setting.fn2:+.2f}", f"{setting.fd2:+.2f}"] + sndr
            + [tone, figure(score.max_c, 2), figure(score.max_y, 2), str(score.saturations)])


SCORE_HEADER = ["Q", "filter", "fn2", "fd2", "DOUT mean", "DOUT worst", "DX mean",
                "tone dBFS", "max abs c", "max abs y", "saturated"]


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------
def run(progress=sys.stderr):
    started = time.process_time()
    sections = []
    best = {}

    # loop coefficients
    rows = []
    for q in COEFFICIENT_QUALITIES:
        a, b, _ = ntf.solve_coefficients(q)
        design = loop.design(q=q)
        gain = ntf.in_band_gain(*loop.loop_ntf(design))
        residue = ntf.solve_coefficients(q, LATE_WINDOW)[2]
        rows.append([q_label(q), f"{a:+.4f}", f"{b:+.4f}", f"{design.ib / design.ia:+.3f}",
                     decibels(gain), f"{residue:.4f}"])
    sections.append(table("Loop coefficients for the half-period window",
                          ["Q", "a", "b", "IB/IA", "in-band gain dB", "z^-3 residue, 60 ps late"],
                          rows))

    # filter off and on, DOUT and DX, 12-bit words
    rows = []
    for q in QUALITIES:
        design = loop.design(q=q)
        ranked = search(design)
        shortlist = []
        for _, _, fn2, fd2 in ranked[:SHORTLIST]:
            setting = product(fn2, fd2)
            shortlist.append((sndr_figure(design, setting), setting))
        shortlist.sort(key=lambda item: item[0].worst, reverse=True)
        best[q] = shortlist[0][1]
        resonant = next(product(fn2, fd2) for _, _, fn2, fd2 in ranked if fd2 == 1.0)

        rows.append(score_row("off", q, loop.Filter(), sndr_figure(design)))
        rows.append(score_row("best found", q, best[q], shortlist[0][0]))
        rows.append(score_row("best with fd2 = 1", q, resonant, sndr_figure(design, resonant)))
        for fn2, fd2 in PAPER_SETTINGS:
            setting = product(fn2, fd2)
            rows.append(score_row("fd2 = 1.09", q, setting, sndr_figure(design, setting)))
        print(f"Q {q_label(q)} done at {time.process_time() - started:.0f} s", file=progress)
    sections.append(table("SNDR in 2 MHz at -6 dBFS, ideal loop, 12-bit words (dB)",
                          SCORE_HEADER, rows))

    # active settings with damped poles at the in-loop Q
    designs = [loop.design(q=q) for q in DAMPED_QUALITIES]
    ranked = damped_search(designs)
    settings = [("product", PRODUCT_FILTER.fn2, PRODUCT_FILTER.fd2)]
    settings += [("found", fn2, fd2) for _, fn2, fd2, _ in ranked[:SHORTLIST]]
    rows = []
    for q, design in zip(DAMPED_QUALITIES, designs):
        off = sndr_figure(design)
        rows.append([q_label(q), "off", "", "", f"{off.mean:.1f}", f"{off.worst:.1f}", "", "0.0", "", ""])
        for label, fn2, fd2 in settings:
            score = sndr_figure(design, product(fn2, fd2))
            exact = sndr_figure(design, loop.Filter(fn2, fd2))
            full = sndr_figure(design, product(fn2, fd2), level=1.0)
            rows.append([q_label(q), label, f"{fn2:+.2f}", f"{fd2:+.2f}", f"{score.mean:.1f}", f"{score.worst:.1f}",
                         f"{off.worst - score.worst:+.1f}", f"{100.0 * exact.active:.1f}",
                         figure(max(full.max_c, full.max_y), 2), str(full.saturations)])
    print(f"damped settings done at {time.process_time() - started:.0f} s", file=progress)
    sections.append(table("Active settings with damped poles, ideal loop at -6 dBFS (dB)",
                          ["Q", "filter", "fn2", "fd2", "DOUT mean", "DOUT worst", "worst cost", "v != x %",
                           "state at 0 dBFS", "saturated"], rows))

    # resonator Q without the filter
    rows = []
    for q in SWEEP_QUALITIES:
        score = sndr_figure(loop.design(q=q))
        rows.append([q_label(q), f"{score.mean:.1f}", f"{score.worst:.1f}", f"{score.tone:.2f}"])
    sections.append(table("SNDR against resonator Q, filter off (dB)",
                          ["Q", "DOUT mean", "DOUT worst", "tone dBFS"], rows))

    # word length
    rows = []
    for q in (50.0, 80.0):
        design = loop.design(q=q)
        for width, frac in WORDS:
            setting = loop.Filter(best[q].fn2, best[q].fd2, width=width, frac=frac)
            score = sndr_figure(design, setting)
            word = "float" if width is None else f"{width}/{frac}"
            rows.append([q_label(q), f"{setting.fn2:+.2f}", f"{setting.fd2:+.2f}", word,
                         f"{score.mean:.1f}", f"{score.worst:.1f}", str(score.saturations)])
    sections.append(table("DOUT SNDR of the best setting against word format (dB)",
                          ["Q", "fn2", "fd2", "word", "DOUT mean", "DOUT worst", "saturated"], rows))

    # filter state range, unsaturated
    rows = []
    for q in RANGE_QUALITIES:
        design = loop.design(q=q)
        nearest = best[min(QUALITIES, key=lambda known: abs(known - q))]
        settings = [("best found", (nearest.fn2, nearest.fd2))]
        settings += [("fd2 = 1.09", pair) for pair in PAPER_SETTINGS]
        for label, (fn2, fd2) in settings:
            free = sndr_figure(design, loop.Filter(fn2, fd2))
            rows.append([q_label(q), label, f"{fn2:+.2f}", f"{fd2:+.2f}",
                         figure(free.max_c, 2), figure(free.max_y, 2)])
    sections.append(table("Largest filter state in floating point without saturation",
                          ["Q", "filter", "fn2", "fd2", "max abs c", "max abs y"], rows))

    # tone against input level
    rows = []
    for q in LEVEL_QUALITIES:
        design = loop.design(q=q)
        gain = ntf.in_band_gain(*loop.loop_ntf(design))
        tones = [sndr_figure(design, level=level).tone for level in (LEVEL, 0.1)]
        rows.append([q_label(q), decibels(gain)] + [f"{tone:.2f}" for tone in tones])
    sections.append(table("Bitstream tone against input level, filter off (dBFS)",
                          ["Q", "in-band gain dB", "tone at -6 dBFS in", "tone at -20 dBFS in"],
                          rows))

    print(f"study took {time.process_time() - started:.0f} s of CPU", file=progress)
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Ideal-loop SNDR with the look-ahead filter off and on; prints tables.")
    parser.parse_args(argv)
    print(run())


if __name__ == "__main__":
    main()
