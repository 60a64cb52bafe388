# ==============================================================================
# blocks.py : block runs that set the loop model at a corner
# ==============================================================================
import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import loop, ntf, spice, trim
from model.ring import Ring, ring_fit, ring_record
from model.ntf import CENTRE_HZ, PERIOD

JITTER = 1e-12             # bench clock, s rms on each DAC edge
NOISE_HZ = 240e6
SWEEP_SPAN = 0.03          # fraction of f0 on each side of the transfer sweeps
SWEEP_POINTS = 121
RESIDUAL_LIMIT = 5e-3      # V, node imbalance left by the DC cancel in the drive state
FIT_LIMIT = 0.05           # relative, node equations against the AC records
WINDOW_CLOCKS = 8
WINDOW_SKIP = 2            # windows left out while the latch and bias settle
WINDOW_INPUT = 100e-6      # V, comparator input of the window run, sign changing every two clocks
RAMP = 1e-3                # V, comparator ramp from -RAMP to +RAMP and back
RAMP_CLOCKS = 32
RAMP_HOLD = 3
DECISION_INPUTS = (10e-3, 1e-3, 100e-6, 10e-6)   # V, after the ramp, sign changing every clock
DECISION_CLOCKS = 8
DECISION_SETTLED = 4       # clocks of each input that are read
SOURCE_OHMS = 100
APERTURE_INPUT = 10e-3     # V, the comparator input's step, the largest input of the decision curve
APERTURE_FIRST = -100e-12  # step times after the clock's rising input edge, one a clock
APERTURE_STEP = 25e-12
APERTURE_CLOCKS = 41
APERTURE_SKIP = 3          # clocks before the first step, while the clock gate and latch settle
EDGE = 50e-12
RING_SPAN = 100e-9
RING_SETTLE = 5e-9         # left out after the kick


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Transfers:
    """Loaded resonator at one DAC state, from AC with bench sources.

    gm_over_c2 is Gm/C^2 of Z21 = V2/I1.  n2_over_n1 is Z22/Z21 at f0, which is
    (G1 + j w0 C)/Gm.  gm_in is |Zin/Z21| at f0, Zin being V2 over the
    differential input behind the 100 ohm source.  fit_error is the largest
    relative departure of Z21, Z22 and |Zin| from the node equations over
    the sweep.
    """

    f0_hz: float
    q: float
    gm_over_c2: float
    n2_over_n1: complex
    gm_in: float
    fit_error: float = 0.0

    @property
    def omega(self):
        return 2.0 * math.pi * self.f0_hz

    def node_terms(self):
        """(C, Gm, G1, G2, N1 scale) of the node equations, with f0 and Q exact.

        The two integrators need not have equal gm.  The model takes their
        geometric mean, which keeps f0, and scales what enters N1 by the N1 to
        N2 gm over that mean, which keeps Z21.
        """
        ratio = self.n2_over_n1
        if not (self.gm_over_c2 > 0.0 and ratio.imag > 0.0 and self.gm_in > 0.0 and self.q > 0.5):
            raise ValueError(f"loaded resonator transfers {self} do not fit two integrators in a loop")
        time_constant = ratio.imag / self.omega
        capacitance = 1.0 / (self.gm_over_c2 * time_constant)
        forward = capacitance / time_constant
        loss1 = ratio.real * forward
        loss2 = self.omega * capacitance / self.q - loss1
        square = self.omega ** 2 * capacitance ** 2 - loss1 * loss2
        if not square > 0.0:
            raise ValueError(f"loaded resonator transfers {self} give no resonance")
        gm = math.sqrt(square)
        return capacitance, gm, loss1, loss2, forward / gm


@dataclass(frozen=True)
class DacCurrents:
    """Differential currents drawn from N1 and N2, for v = +1 and v = -1 (A)."""

    ia_pos: float
    ia_neg: float
    ib_pos: float
    ib_neg: float

    def __post_init__(self):
        values = (self.ia_pos, self.ia_neg, self.ib_pos, self.ib_neg)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"DAC currents {self} are not finite")
        if not (self.ia_pos * self.ia_neg < 0.0 and self.ib_pos * self.ib_neg < 0.0):
            raise ValueError(f"DAC currents {self} do not reverse with v")
        if not self.ia_pos * self.ib_pos < 0.0:
            raise ValueError(f"DAC currents {self} draw IA and IB in the same sense")

    @property
    def ia(self):
        return math.copysign(0.5 * (abs(self.ia_pos) + abs(self.ia_neg)), self.ia_pos)

    @property
    def ib(self):
        return math.copysign(0.5 * (abs(self.ib_pos) + abs(self.ib_neg)), self.ib_pos)

    @property
    def ia_polarity(self):
        return (abs(self.ia_pos) - abs(self.ia_neg)) / abs(self.ia)

    @property
    def ib_polarity(self):
        return (abs(self.ib_pos) - abs(self.ib_neg)) / abs(self.ib)


@dataclass(frozen=True)
class TripPoints:
    """Comparator input at which x turns to 1 on a rising ramp and to 0 on a falling one (V)."""

    up: float
    down: float

    @property
    def offset(self):
        # the model adds its offset to the node, so it is minus the mean trip point
        return -0.5 * (self.up + self.down)

    @property
    def hysteresis(self):
        return self.up - self.down


@dataclass(frozen=True)
class DecisionCurve:
    """Comparator decision time t = delay - tau ln(|vin| / 1 V).

    t runs from the GCLK rise to where the StrongARM outputs have parted by half
    the supply, which is the last moment at which the reset on the falling edge
    can no longer undo the decision.
    """

    delay: float
    tau: float

    def __post_init__(self):
        if not (math.isfinite(self.delay) and math.isfinite(self.tau) and self.tau > 0.0):
            raise ValueError(f"decision curve {self} has no positive regeneration time")

    def time(self, vin):
        return self.delay - self.tau * math.log(abs(vin))

    def input_at(self, time):
        """Input whose decision lands at `time` after the sampling edge."""
        return math.exp((self.delay - time) / self.tau)


@dataclass(frozen=True)
class Timing:
    """Loop edges after the sampling edge, worst over a record's clocks (s).

    decision and mux are the latest SR latch and mux output changes, opening
    the earliest window opening and closing the latest closing edge, which is
    measured from the next sampling edge.
    """

    decision: float
    mux: float
    opening: float
    closing: float
    period: float = PERIOD

    @property
    def decision_margin(self):
        return self.period / 2 - self.decision

    @property
    def open_margin(self):
        return self.opening - self.mux


@dataclass(frozen=True)
class NoiseEstimate:
    """Input-referred density from .noise at 240 MHz with the DAC idle and driving (V/sqrt(Hz))."""

    idle: float
    drive: float
    duty: float

    @property
    def density(self):
        return math.sqrt((1.0 - self.duty) * self.idle ** 2 + self.duty * self.drive ** 2)


@dataclass(frozen=True)
class Terms:
    codes: trim.Trim
    idle: Transfers
    drive: Transfers
    ring: Ring
    dac: DacCurrents
    window: ntf.Pulse
    timing: Timing
    trips: TripPoints
    decision: DecisionCurve
    noise: NoiseEstimate
    loop: loop.Loop
    impairments: loop.Impairments
    full_scale: float
    aperture: float           # comparator sampling instant after GCLK's mid-rail crossing

    def figures(self):
        """Block terms as name and value, in the bench's units."""
        resonator = self.loop.resonator
        return {
            "f_code": self.codes.f_code,
            "q_code": self.codes.q_code,
            "f0_mhz": self.codes.f0_hz / 1e6,
            "q": self.codes.q,
            "f0_drive_mhz": self.drive.f0_hz / 1e6,
            "q_drive": self.drive.q,
            "f0_ring_mhz": self.ring.f0_hz / 1e6,
            "q_ring": self.ring.q,
            "ring_residual_pct": 100.0 * self.ring.residual,
            "f0_loop_mhz": resonator.f0 / 1e6,
            "q_loop": resonator.q,
            "fit_error_pct": 100.0 * max(self.idle.fit_error, self.drive.fit_error),
            "gm_in_us": self.loop.gm_in * 1e6,
            "ia_ua": self.dac.ia * 1e6,
            "ib_ua": self.dac.ib * 1e6,
            "ib_over_ia": self.dac.ib / self.dac.ia,
            "ia_polarity_pct": round(self.dac.ia_polarity * 100.0, 4),
            "ib_polarity_pct": round(self.dac.ib_polarity * 100.0, 4),
            "aperture_ps": self.aperture * 1e12,
            "window_start_ps": self.window.start * 1e12,
            "window_width_ps": self.window.width * 1e12,
            "decision_ps": self.timing.decision * 1e12,
            "mux_ps": self.timing.mux * 1e12,
            "window_open_ps": self.timing.opening * 1e12,
            "window_close_ps": self.timing.closing * 1e12,
            "decision_margin_ps": self.timing.decision_margin * 1e12,
            "open_margin_ps": self.timing.open_margin * 1e12,
            "offset_uv": round(self.trips.offset * 1e6, 3),
            "hysteresis_uv": round(self.trips.hysteresis * 1e6, 3),
            "trip_step_uv": 2e6 * RAMP / RAMP_CLOCKS,
            "decision_1mv_ps": self.decision.time(1e-3) * 1e12,
            "decision_10uv_ps": self.decision.time(10e-6) * 1e12,
            "tau_ps": self.decision.tau * 1e12,
            "late_input_uv": self.impairments.late_input * 1e6,
            "noise_nv_rthz": self.noise.density * 1e9,
            "noise_idle_nv_rthz": self.noise.idle * 1e9,
            "noise_drive_nv_rthz": self.noise.drive * 1e9,
            "jitter_ps": self.impairments.jitter * 1e12,
            "v_fs_mv": self.full_scale * 1e3,
        }


# ------------------------------------------------------------------------------
# Model from block figures
# ------------------------------------------------------------------------------
def build_loop(idle, drive, dac, window, ring=None, read="N2"):
    """Loop whose node equations are the DAC-duty average of the idle and drive states.

    The DAC loads the nodes only while it drives, for window.width of every
    clock, so each state matrix term is averaged with that duty.  The DAC
    currents act in the drive state alone and keep its capacitance.  With a
    ring given, its f0 and Q replace the averaged ones and the N2 loss takes
    up the difference, because switching effects that no operating point
    holds show only in the ring.
    """
    duty = window.width / PERIOD
    if not 0.0 < duty < 1.0:
        raise ValueError(f"DAC window width {window.width:g} s is not inside one clock")
    states = [state.node_terms() for state in (idle, drive)]
    weights = (1.0 - duty, duty)

    def averaged(values):
        return sum(weight * value for weight, value in zip(weights, values))

    capacitance = states[0][0]
    loss1 = averaged([terms[2] / terms[0] for terms in states]) * capacitance
    loss2 = averaged([terms[3] / terms[0] for terms in states]) * capacitance
    omega = averaged([state.omega for state in (idle, drive)])
    if ring is not None:
        if not (ring.q > 0.5 and ring.f0_hz > 0.0):
            raise ValueError(f"ring {ring} has no damped resonance")
        omega = 2.0 * math.pi * ring.f0_hz
        loss2 = omega * capacitance / ring.q - loss1
    square = omega ** 2 * capacitance ** 2 - loss1 * loss2
    if not square > 0.0:
        raise ValueError("block figures give no resonance")
    gm = math.sqrt(square)
    resonator = loop.Resonator(gm, capacitance, loss1, loss2)
    gm_in = averaged([state.gm_in * terms[4] / terms[0] for state, terms in zip((idle, drive), states)])
    gm_in *= capacitance

    drive_capacitance, _, _, _, drive_scale = states[1]
    ia = dac.ia * drive_scale * capacitance / drive_capacitance
    ib = dac.ib * capacitance / drive_capacitance

    # quantiser unit as in loop.design, so loop_ntf compares with the target
    a, _, _ = ntf.solve_coefficients(resonator.q, window, resonator.f0)
    scale = abs(ib if read == "N2" else ia) / (abs(a) * 2.0 * math.pi * resonator.f0 * capacitance)
    return loop.Loop(resonator, ia, ib, gm_in, window, read, scale)


def build_impairments(dac, trips, noise, decision, jitter=JITTER, period=PERIOD):
    """Block terms of the time-domain loop.

    An input whose decision would land after the falling edge leaves the SR
    latch holding the last bit, because the StrongARM resets there.
    """
    return loop.Impairments(offset=trips.offset, hysteresis=trips.hysteresis,
                            ia_polarity=dac.ia_polarity, ib_polarity=dac.ib_polarity,
                            jitter=jitter, input_noise=noise.density,
                            late_input=decision.input_at(period / 2))


# ------------------------------------------------------------------------------
# Measurements from records
# ------------------------------------------------------------------------------
def _finite_records(*records):
    arrays = [np.asarray(record) for record in records]
    size = arrays[0].shape
    if any(array.ndim != 1 or array.shape != size for array in arrays) or size[0] < 8:
        raise ValueError("records must be one-dimensional, of equal length and of 8 points or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("record holds a non-finite value")
    return arrays


def curvature(frequency, response):
    """Leading coefficient c2 of 1/H = c0 + c1 s + c2 s^2 fitted over the record."""
    frequency, response = _finite_records(frequency, np.asarray(response, dtype=complex))
    if np.any(response == 0.0):
        raise ValueError("response record holds a zero")

    # s in units of the mid-record angular frequency keeps the fit well conditioned
    unit = 2.0 * math.pi * np.median(frequency)
    s = 2j * math.pi * frequency / unit
    basis = np.column_stack([np.ones_like(s), s, s * s])
    coefficients, *_ = np.linalg.lstsq(basis, 1.0 / response, rcond=None)
    return coefficients[2] / unit ** 2


def transfers_from_ac(frequency, input_response, n1_response, n2_response):
    """Transfers of one DAC state from V2 for a unit input, unit I1 and unit I2."""
    frequency, input_response, n1_response, n2_response = _finite_records(
        frequency, np.asarray(input_response, dtype=complex), np.asarray(n1_response, dtype=complex),
        np.asarray(n2_response, dtype=complex))
    if np.any(np.diff(frequency) <= 0.0) or np.any(n1_response == 0.0):
        raise ValueError("AC record is not increasing in frequency or has a zero response")
    f0, q = trim.pole_fit(frequency, n1_response)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ValueError(f"resonance {f0:g} Hz lies outside the sweep")

    def at_f0(ratio):
        return complex(np.interp(f0, frequency, ratio.real), np.interp(f0, frequency, ratio.imag))

    gm_over_c2 = 1.0 / abs(curvature(frequency, n1_response))
    found = Transfers(float(f0), float(q), float(gm_over_c2), at_f0(n2_response / n1_response),
                      abs(at_f0(input_response / n1_response)))

    # the node equations against the records they came from
    capacitance, gm, loss1, loss2, scale = found.node_terms()
    s = 2j * math.pi * frequency
    determinant = capacitance ** 2 * s * s + capacitance * (loss1 + loss2) * s + gm * gm + loss1 * loss2
    n1_model = scale * gm / determinant
    n2_model = (s * capacitance + loss1) / determinant
    error = max(np.max(np.abs(n1_response / n1_model - 1.0)), np.max(np.abs(n2_response / n2_model - 1.0)),
                np.max(np.abs(np.abs(input_response / (found.gm_in * n1_model)) - 1.0)))
    return dataclasses.replace(found, fit_error=float(error))


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    time, signal = _finite_records(time, signal)
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_from_current(time, current, edges, polarity_current, period=PERIOD):
    """DAC window after each sampling edge, as a rectangle of equal charge and centroid.

    current is one cell's drawn current, edges the sampling instants and
    polarity_current(t) the op current of the polarity that the flop holds at t.
    The charge of each clock is taken from a quarter period after its edge
    to a quarter period after the next, which holds the whole window.
    Returns (start, width) averaged over the windows.
    """
    time, current = _finite_records(time, current)
    edges = np.asarray(edges, dtype=float)
    starts, widths = [], []
    for edge in edges:
        low, high = edge + period / 4, edge + 5 * period / 4
        if high > time[-1] or low < time[0]:
            continue
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 16:
            raise ValueError("current record is too coarse for the DAC window")
        span = time[inside]
        sample = current[inside]
        on = polarity_current(edge + 3 * period / 4)
        charge = np.trapezoid(sample, span)
        moment = np.trapezoid(sample * span, span)
        if not charge / on > 0.0:
            raise ValueError(f"DAC charge after the edge at {edge:g} s has the wrong sign")
        width = charge / on
        starts.append(moment / charge - width / 2 - edge)
        widths.append(width)
    if not starts:
        raise ValueError("no whole DAC window in the record")
    return float(np.mean(starts)), float(np.mean(widths))


def trip_points(levels, decisions, turn):
    """Trip points from decisions on a rising then falling ramp.

    levels are the comparator inputs at each sampling edge, decisions the
    bits (0/1) taken there, and turn the index of the first falling sample.
    Each trip point is the midpoint between the last sample before the first
    change and the sample that changed.
    """
    levels, decisions = _finite_records(levels, np.asarray(decisions, dtype=float))
    if not set(np.unique(decisions)) <= {0.0, 1.0}:
        raise ValueError("comparator decisions are not bits")
    if not 1 < turn < levels.size - 1:
        raise ValueError("ramp turn leaves no rising or falling samples")

    def first_change(segment, start_bit):
        bits = decisions[segment]
        values = levels[segment]
        if bits[0] != start_bit:
            raise ValueError(f"comparator already decides {int(bits[0])} at the ramp's start, "
                             "its trip point lies outside the ramp")
        changed = np.flatnonzero(bits != start_bit)
        if changed.size == 0:
            raise ValueError("comparator never changes its decision on the ramp")
        k = changed[0]
        return 0.5 * (values[k - 1] + values[k])

    up = first_change(slice(0, turn), 0.0)
    down = first_change(slice(turn, levels.size), 1.0)
    return TripPoints(float(up), float(down))


def decision_fit(inputs, times):
    """Decision curve fitted to decision times (s) at comparator inputs (V)."""
    inputs, times = (np.asarray(values, dtype=float) for values in (inputs, times))
    if inputs.ndim != 1 or inputs.shape != times.shape or inputs.size < 2:
        raise ValueError("decision fit needs two inputs or more, each with one time")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(times)) and np.all(inputs != 0.0)):
        raise ValueError("decision record holds a zero input or a non-finite value")
    logs = np.log(np.abs(inputs))
    if np.ptp(logs) < math.log(2.0):
        raise ValueError("decision inputs span less than a factor of two")
    slope, intercept = np.polyfit(logs, times, 1)
    return DecisionCurve(float(intercept), float(-slope))


def loop_timing(time, clock, latch, mux, window, level, period=PERIOD):
    """Worst loop edges over the record, each after the rising clock edge that starts its period.

    Latch and mux changes are read inside each period, the window's opening
    inside it and its closing within half a period after the next edge.
    """
    time, clock, latch, mux, window = _finite_records(time, clock, latch, mux, window)
    edges = crossings(time, clock, level)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} clock edges in the timing record")
    latch_edges = np.sort(np.concatenate([crossings(time, latch, level, rising) for rising in (True, False)]))
    mux_edges = np.sort(np.concatenate([crossings(time, mux, level, rising) for rising in (True, False)]))
    openings = crossings(time, window, level)
    closings = crossings(time, window, level, rising=False)

    decision, settle, opening, closing = [], [], [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop + period / 2 > time[-1]:
            break
        decision += list(latch_edges[(latch_edges > start) & (latch_edges < stop)] - start)
        settle += list(mux_edges[(mux_edges > start) & (mux_edges < stop)] - start)
        opening += list(openings[(openings > start) & (openings < stop)] - start)
        closing += list(closings[(closings >= stop) & (closings < stop + period / 2)] - stop)
    if not (decision and settle and opening and closing):
        raise ValueError("timing record lacks a latch change, a mux change or a whole window")
    return Timing(max(decision), max(settle), min(opening), max(closing), period)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
LOADED_HEAD = """* loaded resonator at the trimmed codes, DAC {state}
{{header}}
{{netlist}}
.include {fixture}
* KLU breaks .noise
.option sparse
VDD   vdd  0 {vdd}
VPD   pd   0 0
VCKC  ckc  0 0
VCKD  ckd  0 {ckd}
VV    v    0 {vdd}
VSP   srcp 0 dc 0 ac 0.5
VSN   srcn 0 dc 0 ac -0.5
IN1   n1n  n1p dc {cancel1} ac 0
IN2   n2n  n2p dc {cancel2} ac 0
{nodeset}
{codes}
XDUT vdd 0 pd ckc ckd v srcp srcn n1p n1n n2p n2n f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4 loaded_resonator
.control
set num_threads=1
* where gmin and source stepping fail, the operating point starts from a
* short pseudo-transient
optran 1 1 1 100p 2n 0
op
let cm1 = (v(n1p) + v(n1n)) / 2
let cm2 = (v(n2p) + v(n2n)) / 2
let dm1 = v(n1p) - v(n1n)
let dm2 = v(n2p) - v(n2n)
print cm1 cm2 dm1 dm2
ac lin 1 {noise_hz} {noise_hz}
let gain_real = real(v(n2p,n2n))
let gain_imag = imag(v(n2p,n2n))
print gain_real gain_imag
noise v(n2p,n2n) vsp lin 1 {noise_hz} {noise_hz}
print onoise_spectrum
ac lin {points} {low} {high}
wrdata {name}_input.txt real(v(n2p,n2n)) imag(v(n2p,n2n))
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @in1[acmag] = 1
ac lin {points} {low} {high}
wrdata {name}_n1.txt real(v(n2p,n2n)) imag(v(n2p,n2n))
alter @in1[acmag] = 0
alter @in2[acmag] = 1
ac lin {points} {low} {high}
wrdata {name}_n2.txt real(v(n2p,n2n)) imag(v(n2p,n2n))
quit
.endc
.end
"""

DAC_DECK = """* dac currents with the window open, outputs at the node common mode
{{header}}
{{netlist}}
VDD   vdd  0 {vdd}
VPD   pd   0 0
VCK   ck   0 0
VV    v    0 {vdd}
XBIAS vdd 0 pd vbp vbn bias
XDAC  vdd 0 pd vbp vbn v ck n1p n1n n2p n2n dac
VN1P  n1p  0 {cm1}
VN1N  n1n  0 {cm1}
VN2P  n2p  0 {cm2}
VN2N  n2n  0 {cm2}
.control
set num_threads=1
op
let ia_pos = -(i(vn1p) - i(vn1n)) / 2
let ib_pos = -(i(vn2p) - i(vn2n)) / 2
print ia_pos ib_pos
alter @vv[dc] = 0
op
let ia_neg = -(i(vn1p) - i(vn1n)) / 2
let ib_neg = -(i(vn2p) - i(vn2n)) / 2
print ia_neg ib_neg
quit
.endc
.end
"""

# The comparator, its SR latch, the mux and the window gates run as in the top
# with the filter off (s+ = 1, s- = 0), so v follows the comparator.
WINDOW_DECK = """* dac window and loop edges after the comparator's sampling edge
{{header}}
{{netlist}}
VDD   vdd  0 {vdd}
VDL   vdl  0 {vddd}
VPD   pd   0 0
VCK   ckin 0 pulse(0 {vddd} 1n {edge} {edge} {high} {period})
XICG  gclki ckin vdl vdl 0 sg13g2_lgcp_1
XCKB  gclk gclki vdl 0 sg13g2_buf_4
CWCK  gclk 0 40f
VSQ   sq   0 pulse(-{amplitude} {amplitude} {toggle} {edge} {edge} {toggle_high} {toggle_period})
BSP   srcp 0 v = {cm2} + 0.5 * v(sq)
BSN   srcn 0 v = {cm2} - 0.5 * v(sq)
RSP   srcp cmp {ohms}
RSN   srcn cmn {ohms}
XCMP  vdd 0 gclk cmp cmn xq xqb comparator
CWXQ  xq   0 4f
XMUX  vmux 0 vdl xq vdl 0 sg13g2_mux2_1
XDXB  dx   xq vdl 0 sg13g2_buf_1
CWDX  dx   0 18f
XFLOP dout doutb gclk vmux vdl vdl 0 sg13g2_dfrbp_1
CWV   vmux 0 6f
XBIAS vdd 0 pd vbp vbn bias
XDAC  vdd 0 pd vbp vbn vmux gclk n1p n1n n2p n2n dac
VN1P  n1p  0 {cm1}
VN1N  n1n  0 {cm1}
VN2P  n2p  0 {cm2}
VN2N  n2n  0 {cm2}
.control
set num_threads=1
save v(gclk) v(xq) v(vmux) v(xdac.win) i(vn1p) i(vn1n) i(vn2p) i(vn2n)
tran 10p {stop}
wrdata {name}.txt v(gclk) v(xq) v(vmux) v(xdac.win) i(vn1p) i(vn1n) i(vn2p) i(vn2n)
quit
.endc
.end
"""

# The ramp gives the trip points, then inputs that change sign every clock give
# the decision time, read where the StrongARM outputs part by half the supply.
# The comparator as it sits in the top: GCLK from the kit clock gate and
# buffer, the input through the source resistance, the mux and DX buffer loads.
COMPARATOR_CLOCK = """VDD   vdd  0 {vdd}
VDL   vdl  0 {vddd}
VCK   ckin 0 pulse(0 {vddd} 1n {edge} {edge} {high} {period})
XICG  clki ckin vdl vdl 0 sg13g2_lgcp_1
XCKB  clk  clki vdl 0 sg13g2_buf_4
CWCK  clk  0 40f
"""
COMPARATOR_LOADS = """RSP   srcp inp {ohms}
RSN   srcn inn {ohms}
XCMP  vdd 0 clk inp inn q qb comparator
XMUX  muxo 0 vdl q vdl 0 sg13g2_mux2_1
XDXB  dx   q vdl 0 sg13g2_buf_1
CQ    q    0 4f
CDX   dx   0 18f
CMX   muxo 0 6f
"""

COMPARATOR_DECK = """* comparator trip points on a slow ramp, then decision times
{{header}}
{{netlist}}
""" + COMPARATOR_CLOCK + """VR    ramp 0 pwl(0 {low} {rise_start} {low} {rise_end} {top} {fall_start} {top} {fall_end} {low} {ramp_off} 0)
VSQ   sq   0 pulse(-1 1 {toggle} {edge} {edge} {toggle_high} {toggle_period})
VAMP  amp  0 pwl({steps})
BSP   srcp 0 v = {cm2} + 0.5 * (v(ramp) + v(sq) * v(amp))
BSN   srcn 0 v = {cm2} - 0.5 * (v(ramp) + v(sq) * v(amp))
""" + COMPARATOR_LOADS + """.control
set num_threads=1
option reltol=1e-4
save v(clk) v(q) v(ramp) v(amp) v(xcmp.op) v(xcmp.on)
tran 10p {stop}
wrdata {name}.txt v(clk) v(q) v(ramp) v(amp) v(xcmp.op) v(xcmp.on)
quit
.endc
.end
"""


# The input steps from +APERTURE_INPUT to -APERTURE_INPUT a little later in
# every clock and returns during the reset phase. A step before the instant
# at which the StrongARM in effect samples gives the negative decision.
APERTURE_DECK = """* comparator sampling instant from an input step that comes later every clock
{{header}}
{{netlist}}
""" + COMPARATOR_CLOCK + """VST   step 0 pwl({steps})
BSP   srcp 0 v = {cm2} + 0.5 * v(step)
BSN   srcn 0 v = {cm2} - 0.5 * v(step)
""" + COMPARATOR_LOADS + """.control
set num_threads=1
option reltol=1e-4
save v(clk) v(q) v(step)
tran 5p {stop} 0 5p
wrdata {name}.txt v(clk) v(q) v(step)
quit
.endc
.end
"""


def _codes(codes, level):
    return (spice.code_sources("f", codes.f_code, trim.F_BITS, level) + "\n"
            + spice.code_sources("q", codes.q_code, trim.Q_BITS, level))


def _need(values, *names, run=""):
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"{run} printed no {', '.join(missing)}")
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_loaded(corner, directory, header, codes, dac=None, start=None):
    """Transfers, node common modes and input-referred noise of one DAC state.

    With dac given the DAC drives v = +1 and bench sources cancel its DC
    current, so the nodes sit balanced as they do on average in the loop.
    The comparator stays in reset in both states. start holds node common
    modes (N1, N2) from which the operating point search begins.
    """
    state = "idle" if dac is None else "drive"
    name = f"loaded_{state}"
    sweep_low = codes.f0_hz * (1.0 - SWEEP_SPAN)
    sweep_high = codes.f0_hz * (1.0 + SWEEP_SPAN)
    nodeset = "* no starting point"
    if start is not None:
        nodeset = ".nodeset " + " ".join(f"v({node}{side})={level:.4f}" for node, level in zip(("n1", "n2"), start)
                                         for side in ("p", "n"))
    deck = LOADED_HEAD.format(
        state=state, fixture=trim.FIXTURE, vdd=corner.vdd, ckd=corner.vdd if dac is None else 0,
        cancel1=0 if dac is None else dac.ia_pos, cancel2=0 if dac is None else dac.ib_pos, nodeset=nodeset,
        codes=_codes(codes, corner.vdd), noise_hz=NOISE_HZ, points=SWEEP_POINTS,
        low=sweep_low, high=sweep_high, name=name)
    log = spice.run(deck, directory, name, header=header, netlist=corner.netlist)
    cm1, cm2, dm1, dm2, gain_real, gain_imag, onoise = _need(
        spice.figures(log), "cm1", "cm2", "dm1", "dm2", "gain_real", "gain_imag", "onoise_spectrum",
        run=name)
    if dac is not None and max(abs(dm1), abs(dm2)) > RESIDUAL_LIMIT:
        raise spice.SimulationError(f"{name}: nodes left {dm1:.4f} V and {dm2:.4f} V apart by the DC cancel")

    tables = [spice.read_table(Path(directory) / f"{name}_{part}.txt", 2) for part in ("input", "n1", "n2")]
    frequency = tables[0][:, 0]
    responses = [table[:, 1] + 1j * table[:, 2] for table in tables]
    transfers = transfers_from_ac(frequency, *responses)
    if transfers.fit_error > FIT_LIMIT:
        raise spice.SimulationError(f"{name}: node equations miss the AC records by "
                                    f"{100 * transfers.fit_error:.1f}%")
    gain = abs(complex(gain_real, gain_imag))
    if not gain > 0.0:
        raise spice.SimulationError(f"{name}: no gain from the input at {NOISE_HZ:g} Hz")
    return transfers, (cm1, cm2), onoise / gain


def run_dac(corner, directory, header, common_modes):
    cm1, cm2 = common_modes
    log = spice.run(DAC_DECK.format(vdd=corner.vdd, cm1=cm1, cm2=cm2),
                    directory, "dac_op", header=header, netlist=corner.netlist)
    values = spice.figures(log)
    return DacCurrents(*_need(values, "ia_pos", "ia_neg", "ib_pos", "ib_neg", run="dac_op"))


def run_window(corner, directory, header, common_modes, dac):
    """DAC window and loop edges through comparator, SR latch, mux and window gates.

    The comparator reads a small input whose sign changes every two clocks,
    so the window is that of a late decision.
    """
    cm1, cm2 = common_modes
    name = "dac_window"
    stop = 1e-9 + WINDOW_CLOCKS * PERIOD
    deck = WINDOW_DECK.format(
        vdd=corner.vdd, vddd=corner.vddd, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
        amplitude=WINDOW_INPUT, toggle=1e-9 + 0.75 * PERIOD, toggle_high=2 * PERIOD - EDGE,
        toggle_period=4 * PERIOD, cm1=cm1, cm2=cm2, ohms=SOURCE_OHMS, stop=stop, name=name)
    spice.run(deck, directory, name, header=header, netlist=corner.netlist)
    table = spice.read_table(Path(directory) / f"{name}.txt", 8)
    time, clock, latch, held, window = (table[:, k] for k in range(5))
    drawn1 = -(table[:, 5] - table[:, 6]) / 2
    drawn2 = -(table[:, 7] - table[:, 8]) / 2

    edges = crossings(time, clock, corner.vddd / 2)[WINDOW_SKIP:]
    if edges.size < 3:
        raise spice.SimulationError(f"{name}: only {edges.size} sampling edges")

    def polarity(current_pos, current_neg):
        return lambda moment: current_pos if np.interp(moment, time, held) > corner.vddd / 2 else current_neg

    start1, width1 = window_from_current(time, drawn1, edges, polarity(dac.ia_pos, dac.ia_neg))
    start2, width2 = window_from_current(time, drawn2, edges, polarity(dac.ib_pos, dac.ib_neg))
    weight1, weight2 = abs(dac.ia), abs(dac.ib)
    start = (weight1 * start1 + weight2 * start2) / (weight1 + weight2)
    width = (weight1 * width1 + weight2 * width2) / (weight1 + weight2)

    settled = time >= edges[0] - PERIOD / 4
    timing = loop_timing(time[settled], clock[settled], latch[settled], held[settled], window[settled],
                         corner.vddd / 2)
    return ntf.Pulse(start, width).check(), timing


def sampling_instant(edges, step_times, decisions):
    """Time after the clock edge at which the comparator in effect samples.

    edges are the measured sampling edges, step_times the input steps, one a
    clock and later every clock, and decisions the bits they gave. Steps
    before the instant give one bit and steps after it the other, and the
    instant is taken halfway between the last step of the first kind and the
    first of the second. Bits that change more than once are refused.
    """
    edges, step_times = np.asarray(edges, dtype=float), np.asarray(step_times, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if not (edges.size == step_times.size == decisions.size) or edges.size < 4:
        raise ValueError("sampling instant needs one edge, step and bit a clock, four clocks or more")
    after = step_times - edges
    if np.any(np.diff(after) <= 0):
        raise ValueError("the input steps must come later after every clock edge")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1:
        raise ValueError(f"the decisions change {changes.size} times over the step times, not once")
    last = changes[0]
    return float((after[last] + after[last + 1]) / 2)


def run_aperture(corner, directory, header, common_modes):
    """Instant after GCLK's mid-rail crossing at which the comparator samples its input."""
    name = "comparator_aperture"
    high, low = APERTURE_INPUT, -APERTURE_INPUT
    points = ["0 %.6g" % high]
    nominal = []
    for index in range(APERTURE_CLOCKS):
        edge = 1e-9 + (APERTURE_SKIP + index) * PERIOD
        step = edge + APERTURE_FIRST + index * APERTURE_STEP
        back = edge + 0.75 * PERIOD
        points += ["%.6g %.6g" % (step - 10e-12, high), "%.6g %.6g" % (step + 10e-12, low),
                   "%.6g %.6g" % (back, low), "%.6g %.6g" % (back + 20e-12, high)]
        nominal.append((edge, step))
    stop = 1e-9 + (APERTURE_SKIP + APERTURE_CLOCKS + 1) * PERIOD
    deck = APERTURE_DECK.format(vdd=corner.vdd, vddd=corner.vddd, edge=EDGE, high=PERIOD / 2 - EDGE,
                                period=PERIOD, steps=" ".join(points), cm2=common_modes[1],
                                ohms=SOURCE_OHMS, stop=stop, name=name)
    spice.run(deck, directory, name, header=header, netlist=corner.netlist)
    table = spice.read_table(Path(directory) / f"{name}.txt", 3)
    time, clock, output = table[:, 0], table[:, 1], table[:, 2]

    measured = crossings(time, clock, corner.vddd / 2)
    edges, steps, bits = [], [], []
    for edge, step in nominal:
        # the gated clock's own edge after the input clock's edge
        found = measured[(measured > edge) & (measured < edge + PERIOD / 2)]
        following = measured[measured > edge + PERIOD / 2]
        if found.size == 0 or following.size == 0:
            raise spice.SimulationError(f"{name}: no clock edge after {edge:g} s")
        edges.append(found[0])
        steps.append(step)
        # the SR latch holds the bit until the next decision
        bits.append(int(np.interp(following[0], time, output) > corner.vddd / 2))
    try:
        return sampling_instant(edges, steps, bits)
    except ValueError as error:
        raise spice.SimulationError(f"{name}: {error}") from None


def run_comparator(corner, directory, header, common_modes):
    """Trip points from a slow ramp, and the decision curve from inputs that change sign every clock."""
    name = "comparator_trip"
    hold = 1e-9 + RAMP_HOLD * PERIOD
    rise_end = hold + RAMP_CLOCKS * PERIOD
    fall_start = rise_end + RAMP_HOLD * PERIOD
    fall_end = fall_start + RAMP_CLOCKS * PERIOD
    decide_start = fall_end + RAMP_HOLD * PERIOD
    steps = ["0 0", f"{decide_start:.6g} 0"]
    for index, value in enumerate(DECISION_INPUTS):
        begin = decide_start + index * DECISION_CLOCKS * PERIOD
        steps += [f"{begin + 10e-12:.6g} {value:.6g}", f"{begin + DECISION_CLOCKS * PERIOD:.6g} {value:.6g}"]
    stop = decide_start + len(DECISION_INPUTS) * DECISION_CLOCKS * PERIOD + PERIOD
    deck = COMPARATOR_DECK.format(
        vdd=corner.vdd, vddd=corner.vddd, edge=EDGE,
        high=PERIOD / 2 - EDGE, period=PERIOD, low=-RAMP, top=RAMP, rise_start=hold, rise_end=rise_end,
        fall_start=fall_start, fall_end=fall_end, ramp_off=fall_end + PERIOD, toggle=1e-9 + 0.75 * PERIOD, toggle_high=PERIOD - EDGE,
        toggle_period=2 * PERIOD, steps=" ".join(steps), cm2=common_modes[1], ohms=SOURCE_OHMS,
        stop=stop, name=name)
    spice.run(deck, directory, name, header=header, netlist=corner.netlist)
    table = spice.read_table(Path(directory) / f"{name}.txt", 6)
    time, clock, output, ramp = (table[:, k] for k in range(4))
    parting = np.abs(table[:, 5] - table[:, 6])

    # each ramp decision is read from the SR latch just before the next edge
    edges = crossings(time, clock, corner.vddd / 2)
    ramp_edges = edges[(edges > hold - PERIOD) & (edges < fall_end)]
    if ramp_edges.size < 2 * RAMP_CLOCKS:
        raise spice.SimulationError(f"{name}: only {ramp_edges.size} comparator edges on the ramp")
    levels = np.interp(ramp_edges[:-1], time, ramp)
    decisions = (np.interp(ramp_edges[1:] - PERIOD / 8, time, output) > corner.vdd / 2).astype(int)
    turn = int(np.searchsorted(ramp_edges[:-1], fall_start))
    trips = trip_points(levels, decisions, turn)

    # decision time where the StrongARM outputs have parted by half the supply
    inputs, times = [], []
    parted = crossings(time, parting, corner.vdd / 2)
    for index, value in enumerate(DECISION_INPUTS):
        end = decide_start + (index + 1) * DECISION_CLOCKS * PERIOD
        chosen = edges[(edges > decide_start) & (edges < end - PERIOD)][-DECISION_SETTLED:]
        found = []
        for edge in chosen:
            after = parted[(parted > edge) & (parted < edge + PERIOD / 2)]
            if after.size:
                found.append(after[0] - edge)
        if len(found) == DECISION_SETTLED:
            inputs.append(value)
            times.append(float(np.median(found)))
    if len(inputs) < 2:
        raise spice.SimulationError(f"{name}: decided before the falling edge only at {inputs} V")
    return trips, decision_fit(inputs, times)


def run_ring(corner, directory, header, codes):
    """f0 and Q of the loaded resonator in the trim state, from the kicked run minus the plain one."""
    last = math.ceil(RING_SPAN * codes.f0_hz) + 2
    time, difference, start = ring_record(corner, codes.f_code, codes.q_code, codes.f0_hz, last,
                                          directory, "model_ring", header)
    return ring_fit(time, difference, start + RING_SETTLE, codes.f0_hz)


def measure(corner, directory=None, header=None):
    """Every block term of the loop model at this corner; see Terms."""
    directory = Path(directory or corner.directory)
    header = header or corner.header

    codes = trim.trim(corner, directory, header)
    idle, common_modes, idle_noise = run_loaded(corner, directory, header, codes)
    dac = run_dac(corner, directory, header, common_modes)

    # the driving state has a second operating point with N1 near 0.15 V at slow,
    # so its search starts from the idle state's common modes
    drive, _, drive_noise = run_loaded(corner, directory, header, codes, dac, common_modes)
    window, timing = run_window(corner, directory, header, common_modes, dac)
    # the window is measured from GCLK's mid-rail crossing and the model dates
    # it from the instant at which the comparator samples
    aperture = run_aperture(corner, directory, header, common_modes)
    window = ntf.Pulse(window.start - aperture, window.width).check()
    ring = run_ring(corner, directory, header, codes)
    trips, decision = run_comparator(corner, directory, header, common_modes)

    noise = NoiseEstimate(idle_noise, drive_noise, window.width / PERIOD)
    model = build_loop(idle, drive, dac, window, ring)
    impairments = build_impairments(dac, trips, noise, decision)
    return Terms(codes, idle, drive, ring, dac, window, timing, trips, decision, noise, model, impairments,
                 loop.full_scale_volts(model, CENTRE_HZ), aperture)
