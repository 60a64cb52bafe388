# ==============================================================================
# ring.py : ring-down of the loaded resonator in the trim state
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from model import spice, trim

CLOCK_PERIOD = 3.125e-9
EDGE = 40e-12
# The kick comes 15 ns after the clocks start. The ring is either the kicked
# run minus the unkicked one, or the least damped mode of the kicked run, so
# the start-up ring need not have died: 15 ns and 40 ns read one mismatch
# sample's Q as 63.22 and 63.23 and another's as 29.95 and 29.91 at slow -20 C.
SETTLE = 15e-9
KICK = 20e-6              # A for 1 ns into N2, a ring of a few tens of mV inside the loop's swing
KICK_WIDTH = 1e-9
# Both records share one uniform grid, so they subtract point by point. The
# step also caps ngspice's own step: 40 ps reads Q within 0.5% of a 20 ps run
# at slow, in two thirds of the time.
STEP = 40e-12

FIRST_CYCLE = 5           # reference envelope, cycles after the kick
SPAN_CYCLES = 95          # the tail ratio spans cycles 5 to 100
DECAY_FLOOR = 0.01        # the ring must fall below 1% of its cycle-5 envelope
FIT_FLOOR = 0.02
MIN_FIT_CYCLES = 10
# The record holds the cycles that a ring of the trimmed AC Q needs to fall to
# the decay floor, and RECORD_EXTRA more. A ring that the record does not see
# fall below the floor reads a tail of one, so a longer ring or a floor fails
# instead of passing. The ring-down Q reads below the AC Q in the trim state
# at all nine corner points (41 to 65 against 68 to 85).
RECORD_EXTRA = 5
MAX_CYCLES = 700

MODE_STEP = 100e-12
MODE_ORDER = 12
PENCIL_ROWS = 300        # pencil width; wider costs time and gains nothing on clean records
MODE_BAND = 0.2           # fraction of the trimmed f0 searched for the ring
MODE_FLOOR = 0.1          # modes weaker than this share of the strongest only fit the residue
MODE_RESIDUAL = 0.1       # rms misfit over rms record above which a fit is not trusted


# ------------------------------------------------------------------------------
# Figures from a ring record
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class RingDown:
    q: float                  # from the envelope's slope above FIT_FLOOR
    tail: float               # largest envelope ratio over SPAN_CYCLES while the ring is above DECAY_FLOOR
    late: float               # lowest envelope in the record over the cycle-5 envelope
    cycles: int               # last whole cycle in the record

    @property
    def decayed(self):
        return self.late < DECAY_FLOOR


def checked_record(time, signal, least):
    """Time and signal as float arrays, refused unless finite, matched and increasing in time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < least:
        raise ValueError("ring record needs matching one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) <= 0):
        raise ValueError("ring record is not finite and increasing in time")
    return time, signal


def cycle_envelope(time, signal, f0, start, last):
    """Half the peak-to-peak swing in each resonance cycle 0 .. last after start."""
    time, signal = checked_record(time, signal, 16)
    if not f0 > 0:
        raise ValueError(f"resonance {f0!r} Hz is not positive")
    period = 1.0 / f0
    if time[-1] < start + (last + 1) * period:
        raise ValueError(f"ring record ends before cycle {last}")

    cycle = np.floor((time - start) / period).astype(int)
    inside = (time >= start) & (cycle <= last)
    counts = np.bincount(cycle[inside], minlength=last + 1)
    if counts.min() < 4:
        raise ValueError("ring record is too coarse for its resonance")
    high = np.full(last + 1, -np.inf)
    low = np.full(last + 1, np.inf)
    np.maximum.at(high, cycle[inside], signal[inside])
    np.minimum.at(low, cycle[inside], signal[inside])
    return (high - low) / 2


def ring_figures(time, signal, f0, start, last):
    """Q, tail ratio and late envelope of a ring that starts at start.

    The tail is the largest ratio of the envelope SPAN_CYCLES later to the
    envelope at any cycle from FIRST_CYCLE on, taken while the ring is still
    above DECAY_FLOOR of its cycle-5 envelope. A clean decay gives the same
    ratio everywhere, the envelope at cycle 100 over that at cycle 5. A ring
    that never falls below DECAY_FLOOR inside the record, on a floor or
    slower than the record allows, reads a tail of at least one.
    """
    if last < FIRST_CYCLE + SPAN_CYCLES:
        raise ValueError(f"ring record of {last} cycles is too short for the tail ratio")
    envelope = cycle_envelope(time, signal, f0, start, last)
    reference = envelope[FIRST_CYCLE]
    if not reference > 0:
        raise ValueError("no ring after the kick")
    relative = envelope / reference

    starts = np.arange(FIRST_CYCLE, last - SPAN_CYCLES + 1)
    starts = starts[relative[starts] >= DECAY_FLOOR]
    tail = float(np.max(relative[starts + SPAN_CYCLES] / relative[starts]))
    late = float(np.min(relative[FIRST_CYCLE:]))
    if not late < DECAY_FLOOR:
        tail = max(tail, 1.0)

    above = relative[FIRST_CYCLE:] >= FIT_FLOOR
    fitted = max(MIN_FIT_CYCLES, int(np.argmin(above)) if not above.all() else above.size)
    cycles = np.arange(FIRST_CYCLE, FIRST_CYCLE + fitted)
    slope = np.polyfit(cycles, np.log(np.maximum(relative[cycles], 1e-12)), 1)[0]
    q = math.inf if slope == 0 else -math.pi / slope
    return RingDown(q, tail, late, last)


def record_cycles(q):
    """Cycles a ring of this Q needs to fall below DECAY_FLOOR, and RECORD_EXTRA more."""
    if not q > 0:
        raise ValueError(f"trimmed Q {q!r} does not ring down")
    needed = FIRST_CYCLE + math.ceil(q * math.log(1 / DECAY_FLOOR) / math.pi) + RECORD_EXTRA
    return int(min(max(needed, FIRST_CYCLE + SPAN_CYCLES + 5), MAX_CYCLES))


def window_ratio(q):
    """Envelope ratio over SPAN_CYCLES of a single mode of this Q; above one for a growing mode."""
    return math.inf if q == 0 else math.exp(-math.pi * SPAN_CYCLES / q)


# ------------------------------------------------------------------------------
# Damped modes
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Ring:
    """One pole pair after a kick; q is negative for a growing mode."""

    f0_hz: float
    q: float
    residual: float           # rms misfit over rms record


def damped_modes(samples, step, order=MODE_ORDER):
    """Poles (1/s) and amplitudes of a sum of damped complex exponentials, by matrix pencil."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * order or not np.all(np.isfinite(samples)):
        raise ValueError(f"ring record needs {4 * order} finite samples or more")
    rows = min(samples.size // 2, PENCIL_ROWS)
    hankel = np.lib.stride_tricks.sliding_window_view(samples, rows + 1)
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:order].conj().T
    factors = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    factors = factors[np.abs(factors) > 0.0]
    vandermonde = factors[np.newaxis, :] ** np.arange(samples.size)[:, np.newaxis]
    amplitudes, *_ = np.linalg.lstsq(vandermonde, samples.astype(complex), rcond=None)
    residual = np.linalg.norm(vandermonde @ amplitudes - samples) / np.linalg.norm(samples)
    return np.log(factors) / step, amplitudes, float(residual)


def ring_modes(time, signal, start, f0_guess, band=MODE_BAND, step=MODE_STEP):
    """Strong modes within band of f0_guess in a uniformly sampled record, strongest first."""
    time, signal = checked_record(time, signal, 8)
    keep = time >= start
    stride = max(int(round(step / (time[1] - time[0]))), 1)
    samples = signal[keep][::stride]
    poles, amplitudes, residual = damped_modes(samples - np.mean(samples), (time[1] - time[0]) * stride)
    frequency = poles.imag / (2.0 * math.pi)

    strong = np.abs(amplitudes) >= MODE_FLOOR * np.max(np.abs(amplitudes))
    inside = np.flatnonzero((np.abs(frequency - f0_guess) <= band * f0_guess) & strong)
    if inside.size == 0:
        raise ValueError(f"no ring within {100 * band:.0f}% of {f0_guess:g} Hz")
    inside = inside[np.argsort(-np.abs(amplitudes[inside]))]
    return [Ring(float(frequency[index]), float(abs(poles[index]) / (-2.0 * poles[index].real)), residual)
            for index in inside]


def ring_fit(time, signal, start, f0_guess, band=MODE_BAND, step=MODE_STEP):
    """The strongest mode within band of f0_guess, which must decay."""
    strongest = ring_modes(time, signal, start, f0_guess, band, step)[0]
    if not strongest.q > 0.0:
        raise ValueError(f"ring at {strongest.f0_hz:g} Hz does not decay")
    return strongest


def least_damped(time, signal, start, f0_guess):
    """The strong mode near f0_guess that decays slowest; a growing mode comes first.

    A record whose modes miss it by more than MODE_RESIDUAL is refused, so a
    ring that no sum of modes describes never passes.
    """
    modes = ring_modes(time, signal, start, f0_guess)
    if modes[0].residual > MODE_RESIDUAL:
        raise ValueError(f"damped modes miss the ring record by {100 * modes[0].residual:.1f}%")
    return min(modes, key=lambda mode: 1.0 / mode.q)


# ------------------------------------------------------------------------------
# Trim state
# ------------------------------------------------------------------------------
# The comparator and the DAC run on one clock, and V toggles every clock a
# quarter period after the rising edge, inside the dump phase. The toggling
# DAC forces a 160 MHz line, so the ring is the kicked run minus the unkicked one.
STATE_BODY = """VDL   vdl  0 {vddd}
VCKR  ckr  0 pulse(0 {vddd} 0 {edge} {edge} {high} {period})
XCKB  ck   ckr  vdl 0 sg13g2_buf_4
VVR   vr   0 pulse(0 {vddd} {toggle} {edge} {edge} {toggle_high} {toggle_period})
XVB   v    vr   vdl 0 sg13g2_buf_1
VSP   srcp 0 0
VSN   srcn 0 0
IK    n2n  n2p pulse(0 {kick} {kick_time} 20p 20p {kick_flat} 1)
{codes}
XDUT vdd 0 pd ck ck v srcp srcn n1p n1n n2p n2n {code_pins} loaded_resonator
.control
set num_threads=1
save v(n2p) v(n2n)
tran {step} {stop} 0 {step}
linearize v(n2p) v(n2n)
wrdata {name}.txt v(n2p,n2n)
quit
.endc
.end
"""


def state_run(corner, f_code, q_code, stop, directory, name, header=None, kick=KICK):
    """N2 differential voltage in the trim state on a uniform grid, kicked at SETTLE."""
    deck = (trim.DECK_HEAD.format(title="trim state", fixture=trim.FIXTURE, vdd=corner.vdd)
            + STATE_BODY.format(
                vddd=corner.vddd, edge=EDGE, high=CLOCK_PERIOD / 2 - EDGE, period=CLOCK_PERIOD,
                toggle=CLOCK_PERIOD / 4, toggle_high=CLOCK_PERIOD - EDGE, toggle_period=2 * CLOCK_PERIOD,
                kick=kick, kick_time=SETTLE, kick_flat=KICK_WIDTH - 20e-12,
                codes=trim._codes(f_code, q_code, corner.vdd), code_pins=code_pins(),
                step=STEP, stop=stop, name=name))
    spice.run(deck, directory, name, header=header or corner.header, netlist=corner.netlist)
    table = spice.read_table(directory / f"{name}.txt", 1)
    return table[:, 0], table[:, 1]


def code_pins():
    return " ".join([f"f{bit}" for bit in range(trim.F_BITS)] + [f"q{bit}" for bit in range(trim.Q_BITS)])


def ring_record(corner, f_code, q_code, f0, last, directory, name="ring", header=None):
    """The kicked run minus the unkicked run, from the kick's end, and its start time."""
    start = SETTLE + KICK_WIDTH
    stop = start + (last + 2) / f0
    kicked = state_run(corner, f_code, q_code, stop, directory, f"{name}_kicked", header)
    plain = state_run(corner, f_code, q_code, stop, directory, f"{name}_plain", header, kick=0)
    time, ring = difference(kicked, plain)
    return time, ring, start


def difference(kicked, plain):
    """Kicked record minus unkicked record, both (time, value) on one uniform grid."""
    (time, value), (other_time, other_value) = kicked, plain
    time, other_time = np.asarray(time, dtype=float), np.asarray(other_time, dtype=float)
    if time.shape != other_time.shape or np.max(np.abs(time - other_time)) > STEP / 100:
        raise ValueError("the kicked and unkicked records are on different grids")
    return time, np.asarray(value, dtype=float) - np.asarray(other_value, dtype=float)


def ring_down(corner, f_code, q_code, f0, q, directory, name="ring", header=None):
    """Figures of the ring after a kick in the trim state, record sized from the trimmed Q."""
    last = record_cycles(q)
    time, ring, start = ring_record(corner, f_code, q_code, f0, last, directory, name, header)
    np.savetxt(directory / f"{name}_difference.txt", np.column_stack([time, ring]))
    return ring_figures(time, ring, f0, start, last)


def sample_ring(corner, f_code, q_code, f0, cycles, directory, name="ring", header=None):
    """The least damped mode of one kicked run in the trim state, fitted from cycle FIRST_CYCLE."""
    start = SETTLE + KICK_WIDTH
    time, signal = state_run(corner, f_code, q_code, start + (cycles + 2) / f0, directory, name, header)
    return least_damped(time, signal, start + FIRST_CYCLE / f0, f0)
