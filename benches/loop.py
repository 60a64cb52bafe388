# ==============================================================================
# loop.py : whole circuit from power-down, figures and model agreement
# ==============================================================================
import sys

import numpy as np

from model import agreement, blocks, spectrum, spice, wholeloop
from model.filter import to_word

TONE_HZ = 240.625e6       # coherent with 512 clocks, 0.625 MHz above the centre


def main():
    corner = spice.Corner.from_environment()
    terms = blocks.measure(corner, corner.directory)
    amplitude = terms.full_scale / 2
    words = (to_word(agreement.PRODUCT_FILTER.fn2), to_word(agreement.PRODUCT_FILTER.fd2))
    codes = (terms.codes.f_code, terms.codes.q_code)

    run = wholeloop.run(corner, codes, words, amplitude, TONE_HZ, corner.directory)
    np.savetxt(corner.directory / "dout.txt", run.dout, fmt="%d")
    record = run.dout[-wholeloop.RECORD_CLOCKS:]
    match = agreement.agreement(record, amplitude, TONE_HZ, terms.loop, terms.impairments)

    print(f"p_mw = {run.p_mw:.4f}")
    print(f"notch_db = {spectrum.notch_db(record, frequency=TONE_HZ):.2f}")
    print(f"agree_tone_db = {match.agree_tone_db:.3f}")
    print(f"agree_noise_db = {match.agree_noise_db:.3f}")
    print(f"tone_dbfs = {match.tone_dbfs:.2f}")
    print(f"model_tone_dbfs = {match.model_tone_dbfs:.2f}")
    print(f"noise_dbfs = {match.noise_dbfs:.2f}")
    print(f"model_noise_dbfs = {match.model_noise_dbfs:.2f}")
    print(f"v_fs_mv = {terms.full_scale * 1e3:.2f}")
    print(f"f_code = {codes[0]}")
    print(f"q_code = {codes[1]}")
    print(f"dac_edge_spread_ps = {run.edge_spread_ps:.1f}")
    print(f"dac_transitions_per_period = {run.transitions_per_period}")

    # loop edges after GCLK rise, latest decision and mux change, earliest opening
    timing = run.timing
    print(f"decision_ps = {timing.decision * 1e12:.1f}")
    print(f"mux_ps = {timing.mux * 1e12:.1f}")
    print(f"window_open_ps = {timing.opening * 1e12:.1f}")
    print(f"window_close_ps = {timing.closing * 1e12:.1f}")
    print(f"decision_margin_ps = {timing.decision_margin * 1e12:.1f}")
    print(f"open_margin_ps = {timing.open_margin * 1e12:.1f}")
    print(f"model_window_start_ps = {terms.window.start * 1e12:.1f}")
    print(f"model_window_width_ps = {terms.window.width * 1e12:.1f}")
    print(f"model_late_input_uv = {terms.impairments.late_input * 1e6:.4g}")

    # a tone that never settles gives no wake-up figure, and the row reads it as missed
    try:
        print(f"wake_us = {agreement.wake_us(run.dout, TONE_HZ):.3f}")
    except agreement.NotSettled as error:
        print(f"loop: no wake-up figure, {error}", file=sys.stderr)


if __name__ == "__main__":
    spice.bench_main("loop", main)
