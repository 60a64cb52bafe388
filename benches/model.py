# ==============================================================================
# model.py : block runs at the corner, then the loop model's SNDR
# ==============================================================================
import sys

import numpy as np

from model import blocks, loop, spectrum, spice
from model.agreement import PRODUCT_FILTER
from model.ntf import CLOCK_HZ

CLOCKS = 2 ** 17
SETTLE = 1024
LEVEL = 0.5                                                # -6 dB of this corner's V_FS
TONE_OFFSETS = (-374, -262, -146, -38, 46, 142, 254, 362)  # bins from fs/4 in 2^17
SEED = 1


def tone_frequency(offset, clocks=CLOCKS):
    """Coherent input near 240 MHz, offset bins from fs/4 in the bitstream."""
    return CLOCK_HZ - (clocks // 4 + offset) * CLOCK_HZ / clocks


def worst(figures):
    """Lowest figure and its index; a non-finite figure is an error, never a worst."""
    values = np.asarray(figures, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no figures to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"figures {values.tolist()} hold a non-finite value")
    index = int(np.argmin(values))
    return float(values[index]), index


def sndr_over_tones(model_loop, impairments, lookahead_filter, offsets=TONE_OFFSETS, clocks=CLOCKS):
    """DOUT SNDR in 2 MHz for each tone, all with the same seed."""
    amplitude = LEVEL * loop.full_scale_volts(model_loop)
    figures = []
    for offset in offsets:
        frequency = tone_frequency(offset, clocks)
        record = loop.simulate(model_loop, clocks, amplitude, frequency, lookahead_filter=lookahead_filter,
                               impairments=impairments, seed=SEED, settle=SETTLE)
        figures.append(spectrum.sndr_db(record.dout, frequency=frequency))
    return figures


def main():
    corner = spice.Corner.from_environment()
    terms = blocks.measure(corner)
    on = sndr_over_tones(terms.loop, terms.impairments, PRODUCT_FILTER)
    off = sndr_over_tones(terms.loop, terms.impairments, loop.Filter())
    sndr, index = worst(on)
    sndr_off, _ = worst(off)

    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_mean_db = {np.mean(on):.2f}")
    print(f"sndr_off_db = {sndr_off:.2f}")
    print(f"sndr_off_mean_db = {np.mean(off):.2f}")
    print(f"worst_tone_mhz = {tone_frequency(TONE_OFFSETS[index]) / 1e6:.4f}")
    print(f"fn2 = {PRODUCT_FILTER.fn2:.4f}")
    print(f"fd2 = {PRODUCT_FILTER.fd2:.4f}")
    for name, value in terms.figures().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
