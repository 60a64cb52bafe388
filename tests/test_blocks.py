# ==============================================================================
# test_blocks.py : block-run measurements behind the loop model
# ==============================================================================
import math

import numpy as np
import pytest

from model import blocks, loop, ntf
from model.ntf import PERIOD

CAPACITANCE = 0.35e-12
FORWARD = 0.55e-3          # N1 to N2 gm
BACKWARD = 0.50e-3         # N2 to N1 gm
GM_IN = 0.21e-3
LOSS1 = -12e-6
LOSS2 = 20e-6


# ------------------------------------------------------------------------------
# Synthetic loaded resonator
# ------------------------------------------------------------------------------
def node_responses(frequency, loss1=LOSS1, loss2=LOSS2, forward=FORWARD, backward=BACKWARD):
    """V2 for a unit differential input, unit I1 and unit I2, from the node equations."""
    s = 2j * math.pi * np.asarray(frequency)
    determinant = (s * CAPACITANCE + loss1) * (s * CAPACITANCE + loss2) + forward * backward
    n1 = forward / determinant
    n2 = (s * CAPACITANCE + loss1) / determinant
    return GM_IN * n1, n1, n2


def resonance(loss1=LOSS1, loss2=LOSS2, forward=FORWARD, backward=BACKWARD):
    omega = math.sqrt(forward * backward + loss1 * loss2) / CAPACITANCE
    return omega / (2 * math.pi), omega * CAPACITANCE / (loss1 + loss2)


def sweep(f0, span=0.03, points=121):
    return np.linspace(f0 * (1 - span), f0 * (1 + span), points)


def transfers(**terms):
    f0, _ = resonance(**terms)
    frequency = sweep(f0)
    return blocks.transfers_from_ac(frequency, *node_responses(frequency, **terms))


# ------------------------------------------------------------------------------
# Transfers and node equations
# ------------------------------------------------------------------------------
def test_transfers_recover_node_equations():
    found = transfers()
    f0, q = resonance()
    assert found.f0_hz == pytest.approx(f0, rel=1e-6)
    assert found.q == pytest.approx(q, rel=1e-4)
    assert found.gm_in == pytest.approx(GM_IN, rel=1e-6)
    assert found.fit_error < 1e-4

    capacitance, gm, loss1, loss2, scale = found.node_terms()
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-4)
    assert gm == pytest.approx(math.sqrt(FORWARD * BACKWARD), rel=1e-4)
    assert loss1 == pytest.approx(LOSS1, rel=1e-3)
    assert loss2 == pytest.approx(LOSS2, rel=1e-3)
    assert scale == pytest.approx(math.sqrt(FORWARD / BACKWARD), rel=1e-4)


def test_curvature_known_answer():
    frequency = sweep(240e6)
    s = 2j * math.pi * frequency
    assert blocks.curvature(frequency, 1.0 / (3.0 + 2e-9 * s + 5e-18 * s * s)) == pytest.approx(5e-18, rel=1e-9)


def test_transfers_refuse_garbled_records():
    frequency = sweep(240e6)
    responses = node_responses(frequency)
    with pytest.raises(ValueError):
        blocks.transfers_from_ac(frequency[:-1], *responses)
    broken = responses[1].copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        blocks.transfers_from_ac(frequency, responses[0], broken, responses[2])
    with pytest.raises(ValueError):
        blocks.transfers_from_ac(frequency[::-1], *[response[::-1] for response in responses])


def test_resonance_outside_sweep_refused():
    f0, _ = resonance()
    frequency = np.linspace(1.05 * f0, 1.2 * f0, 121)
    with pytest.raises(ValueError):
        blocks.transfers_from_ac(frequency, *node_responses(frequency))


def test_reversed_integrator_refused():
    # Z22 lagging Z21 means a negative capacitance
    found = transfers()
    flipped = blocks.Transfers(found.f0_hz, found.q, found.gm_over_c2, found.n2_over_n1.conjugate(),
                               found.gm_in)
    with pytest.raises(ValueError):
        flipped.node_terms()


# ------------------------------------------------------------------------------
# Loop from the block figures
# ------------------------------------------------------------------------------
def dac_from(ia, ib):
    return blocks.DacCurrents(ia, -ia, ib, -ib)


def test_loop_keeps_full_scale():
    state = transfers()
    dac = dac_from(18e-6, -44e-6)
    built = blocks.build_loop(state, state, dac, ntf.Pulse())

    f0, q = resonance()
    assert built.resonator.f0 == pytest.approx(f0, rel=1e-6)
    assert built.resonator.q == pytest.approx(q, rel=1e-4)

    # V_FS from the synthetic node responses at 240 MHz
    signal, n1, n2 = node_responses(ntf.CENTRE_HZ)
    feedback = dac.ia * n1 + dac.ib * n2
    expected = abs(ntf.pulse_content()) * abs(feedback) / abs(signal)
    assert loop.full_scale_volts(built) == pytest.approx(expected, rel=1e-4)


def test_loop_averages_loss_over_the_window():
    idle = transfers(loss1=0.0, loss2=10e-6)
    drive = transfers(loss1=0.0, loss2=30e-6)
    _, q_idle = resonance(loss1=0.0, loss2=10e-6)
    _, q_drive = resonance(loss1=0.0, loss2=30e-6)
    window = ntf.Pulse(PERIOD / 2, PERIOD / 4)
    built = blocks.build_loop(idle, drive, dac_from(18e-6, -44e-6), window)
    expected = 1.0 / (0.75 / q_idle + 0.25 / q_drive)
    assert built.resonator.q == pytest.approx(expected, rel=1e-4)

    swapped = blocks.build_loop(drive, idle, dac_from(18e-6, -44e-6), window)
    assert swapped.resonator.q == pytest.approx(1.0 / (0.75 / q_drive + 0.25 / q_idle), rel=1e-4)


def test_loop_refuses_window_longer_than_a_clock():
    state = transfers()
    with pytest.raises(ValueError):
        blocks.build_loop(state, state, dac_from(18e-6, -44e-6), ntf.Pulse(0.0, 1.2 * PERIOD))


# ------------------------------------------------------------------------------
# DAC currents
# ------------------------------------------------------------------------------
def test_dac_polarity_both_orders():
    stronger_positive = blocks.DacCurrents(20e-6, -18e-6, -44e-6, 46e-6)
    assert stronger_positive.ia == pytest.approx(19e-6)
    assert stronger_positive.ia_polarity == pytest.approx(2.0 / 19.0)
    assert stronger_positive.ib == pytest.approx(-45e-6)
    assert stronger_positive.ib_polarity == pytest.approx(-2.0 / 45.0)

    stronger_negative = blocks.DacCurrents(18e-6, -20e-6, -46e-6, 44e-6)
    assert stronger_negative.ia_polarity == pytest.approx(-2.0 / 19.0)
    assert stronger_negative.ib_polarity == pytest.approx(2.0 / 45.0)


@pytest.mark.parametrize("currents", [
    (18e-6, 18e-6, -44e-6, 44e-6),       # IA does not reverse
    (18e-6, -18e-6, 44e-6, -44e-6),      # IA and IB in the same sense
    (18e-6, -18e-6, math.nan, 44e-6),
])
def test_dac_garbled_refused(currents):
    with pytest.raises(ValueError):
        blocks.DacCurrents(*currents)


def test_impairments_take_block_terms():
    curve = blocks.DecisionCurve(0.2e-9, 80e-12)
    terms = blocks.build_impairments(blocks.DacCurrents(20e-6, -18e-6, -44e-6, 46e-6),
                                     blocks.TripPoints(150e-6, 50e-6),
                                     blocks.NoiseEstimate(30e-9, 40e-9, 0.5), curve)
    assert terms.offset == pytest.approx(-100e-6)
    assert terms.hysteresis == pytest.approx(100e-6)
    assert terms.ia_polarity == pytest.approx(2.0 / 19.0)
    assert terms.jitter == 1e-12
    assert terms.input_noise == pytest.approx(math.sqrt(0.5 * 30e-9 ** 2 + 0.5 * 40e-9 ** 2))

    # 0.2 ns - 80 ps ln(v) = Ts/2 at v = exp((0.2 - 1.5625) / 0.08) V, about 40 nV
    assert terms.late_input == pytest.approx(math.exp(-1.3625 / 0.08), rel=1e-9)
    assert curve.time(terms.late_input) == pytest.approx(PERIOD / 2, abs=1e-15)


# ------------------------------------------------------------------------------
# Comparator decision curve
# ------------------------------------------------------------------------------
def test_decision_fit_known_answer():
    inputs = np.array([10e-3, 1e-3, 100e-6, 10e-6])
    times = 0.3e-9 - 90e-12 * np.log(inputs)
    curve = blocks.decision_fit(inputs, times)
    assert curve.tau == pytest.approx(90e-12, rel=1e-9)
    assert curve.delay == pytest.approx(0.3e-9, rel=1e-9)
    assert curve.time(1e-3) == pytest.approx(0.3e-9 + 90e-12 * math.log(1e3), rel=1e-9)

    # the sign of the input does not matter, the order of the points does not either
    reversed_curve = blocks.decision_fit(-inputs[::-1], times[::-1])
    assert reversed_curve.tau == pytest.approx(curve.tau, rel=1e-9)


def test_decision_fit_refuses_garbled_records():
    with pytest.raises(ValueError):
        blocks.decision_fit([1e-3], [0.5e-9])
    with pytest.raises(ValueError):
        blocks.decision_fit([1e-3, 0.0], [0.5e-9, 0.6e-9])
    with pytest.raises(ValueError):
        blocks.decision_fit([1e-3, 1.1e-3], [0.5e-9, 0.6e-9])
    with pytest.raises(ValueError):
        blocks.decision_fit([1e-3, 1e-4], [0.5e-9, math.nan])

    # decisions that come sooner at smaller inputs have no regeneration time
    with pytest.raises(ValueError):
        blocks.decision_fit([1e-3, 1e-4], [0.6e-9, 0.5e-9])


# ------------------------------------------------------------------------------
# Loop edges
# ------------------------------------------------------------------------------
def edge_record(decisions, mux_delay=0.25e-9, open_delay=0.45e-9, close_delay=0.15e-9, step=2e-12):
    """GCLK, SR latch, mux and window with one latch change per clock at the given times."""
    clocks = len(decisions) + 2
    time = np.arange(0.0, clocks * PERIOD, step)
    phase = np.mod(time, PERIOD)
    index = (time // PERIOD).astype(int)
    clock = np.where(phase < PERIOD / 2, 1.2, 0.0)
    bits = np.arange(clocks) % 2
    times = np.concatenate([decisions, [1e-9, 1e-9]])
    latch = np.where(phase >= times[index], bits[index], bits[index - 1]) * 1.2
    mux = np.where(phase >= times[index] + mux_delay, bits[index], bits[index - 1]) * 1.2
    window = np.where((phase >= PERIOD / 2 + open_delay) | (phase < close_delay), 1.2, 0.0)
    window[time < PERIOD / 2 + open_delay] = 0.0
    return time, clock, latch, mux, window


def test_loop_timing_known_answer():
    decisions = [0.6e-9, 1.1e-9, 0.8e-9, 0.7e-9]
    found = blocks.loop_timing(*edge_record(decisions), 0.6)
    assert found.decision == pytest.approx(1.1e-9, abs=3e-12)
    assert found.mux == pytest.approx(1.35e-9, abs=3e-12)
    assert found.opening == pytest.approx(PERIOD / 2 + 0.45e-9, abs=3e-12)
    assert found.closing == pytest.approx(0.15e-9, abs=3e-12)
    assert found.decision_margin == pytest.approx(PERIOD / 2 - 1.1e-9, abs=3e-12)
    assert found.open_margin == pytest.approx(PERIOD / 2 + 0.45e-9 - 1.35e-9, abs=5e-12)

    # the latest decision is found wherever it sits
    later = blocks.loop_timing(*edge_record(decisions[::-1]), 0.6)
    assert later.decision == pytest.approx(found.decision, abs=3e-12)


def test_loop_timing_refuses_records_without_edges():
    time, clock, latch, mux, window = edge_record([0.6e-9, 0.7e-9])
    with pytest.raises(ValueError):
        blocks.loop_timing(time, clock, latch, mux, np.zeros_like(window), 0.6)
    with pytest.raises(ValueError):
        blocks.loop_timing(time, np.zeros_like(clock), latch, mux, window, 0.6)
    with pytest.raises(ValueError):
        blocks.loop_timing(time[:-1], clock, latch, mux, window, 0.6)


# ------------------------------------------------------------------------------
# DAC window
# ------------------------------------------------------------------------------
def pulse_train(start, width, rise, currents, step=1e-12):
    """Trapezoidal pulses after each edge, one current per edge."""
    edges = 1e-9 + np.arange(len(currents)) * PERIOD
    time = np.arange(0.0, edges[-1] + 2 * PERIOD, step)
    current = np.zeros_like(time)
    for edge, value in zip(edges, currents):
        opening = edge + start
        closing = opening + width
        shape = np.clip(np.minimum(time - opening + rise / 2, closing + rise / 2 - time) / rise, 0.0, 1.0)
        current += value * shape
    return time, current, edges


def test_window_known_answer():
    currents = [45e-6, 45e-6, -45e-6, -45e-6, 45e-6, -45e-6]
    time, current, edges = pulse_train(PERIOD / 2 + 40e-12, PERIOD / 2 + 20e-12, 30e-12, currents)
    held = dict(zip(np.round(edges, 15), currents))

    def polarity(moment):
        edge = edges[np.searchsorted(edges, moment) - 1]
        return held[np.round(edge, 15)]

    start, width = blocks.window_from_current(time, current, edges, polarity)
    assert start == pytest.approx(PERIOD / 2 + 40e-12, abs=1e-12)
    assert width == pytest.approx(PERIOD / 2 + 20e-12, abs=1e-12)


def test_window_refuses_reversed_charge():
    time, current, edges = pulse_train(PERIOD / 2, PERIOD / 2, 30e-12, [45e-6] * 4)
    with pytest.raises(ValueError):
        blocks.window_from_current(time, current, edges, lambda moment: -45e-6)


def test_window_refuses_record_without_whole_window():
    time, current, edges = pulse_train(PERIOD / 2, PERIOD / 2, 30e-12, [45e-6] * 4)
    with pytest.raises(ValueError):
        blocks.window_from_current(time, current, edges + 10 * PERIOD, lambda moment: 45e-6)


def test_crossings_directions():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.sin(2 * math.pi * time / 2.0)
    assert blocks.crossings(time, signal, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)
    assert blocks.crossings(time, signal, 0.5, rising=False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=2e-3)


# ------------------------------------------------------------------------------
# Comparator trip points
# ------------------------------------------------------------------------------
def ramp_decisions(offset, hysteresis, steps=32, ramp=1e-3):
    """Decisions of the model comparator on the bench's rising and falling ramp."""
    rising = np.linspace(-ramp, ramp, steps + 1)
    levels = np.concatenate([np.full(3, -ramp), rising, np.full(3, ramp), rising[::-1]])
    decisions, last = [], -1
    for level in levels:
        last = 1 if level + offset + 0.5 * hysteresis * last >= 0.0 else -1
        decisions.append((last + 1) // 2)
    return levels, np.array(decisions), 3 + steps + 1 + 3


@pytest.mark.parametrize("offset, hysteresis", [
    (50e-6, 200e-6), (-50e-6, 200e-6), (120e-6, -150e-6), (-300e-6, 0.0)])
def test_trip_points_recover_model_terms(offset, hysteresis):
    levels, decisions, turn = ramp_decisions(offset, hysteresis)
    found = blocks.trip_points(levels, decisions, turn)
    step = levels[4] - levels[3]
    assert found.offset == pytest.approx(offset, abs=step / 2)
    assert found.hysteresis == pytest.approx(hysteresis, abs=step)


def test_trip_points_outside_ramp_refused():
    levels, decisions, turn = ramp_decisions(-1.5e-3, 0.0)
    with pytest.raises(ValueError):
        blocks.trip_points(levels, decisions, turn)
    levels, decisions, turn = ramp_decisions(5e-3, 0.0)
    with pytest.raises(ValueError):
        blocks.trip_points(levels, decisions, turn)


def test_trip_points_refuse_garbled_decisions():
    levels, decisions, turn = ramp_decisions(0.0, 0.0)
    with pytest.raises(ValueError):
        blocks.trip_points(levels, decisions * 2, turn)
    with pytest.raises(ValueError):
        blocks.trip_points(levels[:-1], decisions, turn)
    with pytest.raises(ValueError):
        blocks.trip_points(levels, decisions, 0)


def test_noise_weighted_by_duty():
    assert blocks.NoiseEstimate(30e-9, 40e-9, 0.25).density == pytest.approx(
        math.sqrt(0.75 * 900 + 0.25 * 1600) * 1e-9)


# ------------------------------------------------------------------------------
# Ring-down
# ------------------------------------------------------------------------------
def ring_record(f0=231e6, q=20.0, span=120e-9, step=20e-12, growth=1.0):
    time = np.arange(0.0, span, step)
    decay = growth * math.pi * f0 / q
    ring = 0.1 * np.exp(-decay * time) * np.cos(2 * math.pi * f0 * time + 0.4)
    clocked = 0.02 * np.cos(2 * math.pi * 320e6 * time) + 0.01 * np.cos(2 * math.pi * 640e6 * time + 1.0)
    return time, ring + clocked + 0.003


@pytest.mark.parametrize("f0, q", [(231e6, 20.0), (240e6, 80.0), (252e6, 35.0)])
def test_ring_fit_known_answer(f0, q):
    time, signal = ring_record(f0, q)
    found = blocks.ring_fit(time, signal, 0.0, 240e6)
    assert found.f0_hz == pytest.approx(f0, rel=1e-4)
    assert found.q == pytest.approx(q, rel=1e-3)
    assert found.residual < 1e-6


def test_ring_fit_refuses_growth_and_empty_band():
    time, signal = ring_record(growth=-1.0)
    with pytest.raises(ValueError):
        blocks.ring_fit(time, signal, 0.0, 240e6)
    time, signal = ring_record(f0=150e6)
    with pytest.raises(ValueError):
        blocks.ring_fit(time, signal, 0.0, 240e6)


def test_ring_fit_refuses_garbled_records():
    time, signal = ring_record()
    broken = signal.copy()
    broken[100] = np.inf
    with pytest.raises(ValueError):
        blocks.ring_fit(time, broken, 0.0, 240e6)
    with pytest.raises(ValueError):
        blocks.ring_fit(time, signal, time[-10], 240e6)


def test_ring_sets_loop_resonance():
    state = transfers()
    ring = blocks.Ring(230e6, 20.0, 0.01)
    built = blocks.build_loop(state, state, dac_from(18e-6, -44e-6), ntf.Pulse(), ring)
    assert built.resonator.f0 == pytest.approx(230e6, rel=1e-9)
    assert built.resonator.q == pytest.approx(20.0, rel=1e-9)
    assert built.resonator.loss1 == pytest.approx(LOSS1, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.build_loop(state, state, dac_from(18e-6, -44e-6), ntf.Pulse(), blocks.Ring(230e6, -20.0, 0.01))


# ------------------------------------------------------------------------------
# Comparator sampling instant
# ------------------------------------------------------------------------------
def aperture_record(instant, flip_to=1):
    edges = 1e-9 + np.arange(12) * 3.125e-9 + 0.15e-9
    steps = edges - 100e-12 + np.arange(12) * 25e-12
    bits = np.where(steps - edges > instant, flip_to, 1 - flip_to)
    return edges, steps, bits


def test_sampling_instant_known_answer():
    edges, steps, bits = aperture_record(120e-12)
    # steps at 100 and 125 ps after the edge bracket the instant
    assert blocks.sampling_instant(edges, steps, bits) == pytest.approx(112.5e-12)
    edges, steps, bits = aperture_record(20e-12, flip_to=0)
    assert blocks.sampling_instant(edges, steps, bits) == pytest.approx(12.5e-12)


def test_sampling_instant_refuses_bits_that_change_twice_or_never():
    edges, steps, bits = aperture_record(120e-12)
    bits[-1] = 1 - bits[-1]
    with pytest.raises(ValueError):
        blocks.sampling_instant(edges, steps, bits)
    with pytest.raises(ValueError):
        blocks.sampling_instant(edges, steps, np.ones(12, dtype=int))
    with pytest.raises(ValueError):
        blocks.sampling_instant(edges, steps[::-1], bits)
