# ==============================================================================
# wholeloop.py : whole-circuit transient and its bitstream figures
# ==============================================================================
from dataclasses import dataclass

import numpy as np

from model import blocks, spice
from model.filter import WIDTH
from model.trim import F_BITS, Q_BITS

CLOCK_PERIOD = 3.125e-9
RELEASE_S = 0.1e-6         # the operating point already holds the power-down state
SETTLE_S = 1.0e-6          # the wake-up limit, so the record holds settled clocks only
RECORD_CLOCKS = 512
SAMPLE_LEAD = 0.15e-9     # DOUT is read this long before each rising CLK edge
EDGE = 40e-12

# Clock edge to s_pos and s_neg of the routed filter. Slow and fast are the
# flow's figures. The typical one is the slow figure scaled by the ratio of the
# kit flop's clock-to-output in the typical and slow Liberty (0.67), a ratio
# that predicts the fast figure within 3%.
FILTER_DELAY = {"slow": 0.96e-9, "tt": 0.64e-9, "fast": 0.42e-9}

# A crossed corner, which the flow does not time, takes the figure of the
# locked corner of its process.
PROCESS_CORNER = {"ss": "slow", "tt": "tt", "ff": "fast"}

DECK = """* pacora whole loop
{{header}}
{{netlist}}
.include {root}/netlist/pacora.spice
.model lookahead_filter_model d_cosim simulation="{root}/build/cosim/lookahead_cosim.so" delay={filter_delay}

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddd}
VCKR  ckr  0 pulse(0 {vddd} 0 {edge} {edge} {high} {period})
XCKB  ck   ckr  vddd 0 sg13g2_buf_4
VPDR  pdr  0 pwl(0 {vdd} {release} {vdd} {release_edge} 0)
XPDB  pd   pdr  vdda 0 sg13g2_buf_1
VSP   sp   0 dc 0.6 sin(0.6 {half_amplitude} {frequency})
VSN   sn   0 dc 0.6 sin(0.6 {negative_half_amplitude} {frequency})
RIP   sp   inp  100
RIN   sn   inn  100
{codes}
XTOP  vdda 0 vddd 0 ck pd inp inn
+     f0 f1 f2 f3 f4 f5 f6 f7 q0 q1 q2 q3 q4
+     {fn2_pins}
+     {fd2_pins}
+     dout dx pacora
CDO   dout 0 5f
CDX   dx   0 5f

.control
set num_threads=1
save v(dout) v(dx) v(ck) v(xtop.gclk) v(xtop.xq) v(xtop.vmux) i(vdda) i(vddd)
+    v(xtop.xdac.gpp) v(xtop.xdac.gpn) v(xtop.xdac.win)
tran 50p {stop} 0 100p
meas tran i_active avg i(vdda) from={record_start} to={stop}
let p_mw = -1e3 * {vdd} * i_active
print p_mw
linearize v(dout) v(dx) v(ck) v(xtop.xdac.gpp) v(xtop.xdac.gpn) v(xtop.xdac.win)
+         v(xtop.gclk) v(xtop.xq) v(xtop.vmux)
wrdata {name}.txt v(dout) v(dx) v(ck) v(xtop.xdac.gpp) v(xtop.xdac.gpn) v(xtop.xdac.win)
+      v(xtop.gclk) v(xtop.xq) v(xtop.vmux)
quit
.endc
.end
"""


@dataclass(frozen=True)
class Run:
    dout: np.ndarray          # 0/1 per clock from power-down release
    dx: np.ndarray
    p_mw: float
    edge_spread_ps: float     # spread of DAC switch edges against the clock edge that launches them
    transitions_per_period: int
    timing: blocks.Timing     # loop edges after GCLK rise over the record


def word_pins(prefix, word, level):
    """Sources for a two's-complement word on pins PREFIX_11 .. PREFIX_0."""
    if not -2 ** (WIDTH - 1) <= word < 2 ** (WIDTH - 1):
        raise ValueError(f"word {word} does not fit {WIDTH} bits")
    bits = word & (2 ** WIDTH - 1)
    names = [f"{prefix}_{bit}" for bit in range(WIDTH - 1, -1, -1)]
    sources = "\n".join(f"V{name} {name} 0 {level if bits >> bit & 1 else 0}"
                        for name, bit in zip(names, range(WIDTH - 1, -1, -1)))
    return sources, " ".join(names)


def sample_bits(time, signal, clock, level):
    """One bit per clock, read SAMPLE_LEAD before each rising clock edge."""
    time = np.asarray(time, dtype=float)
    rising = time[1:][(clock[1:] >= level) & (clock[:-1] < level)]
    if rising.size < 2:
        raise ValueError("no clock edges in the record")
    index = np.searchsorted(time, rising - SAMPLE_LEAD)
    return (np.asarray(signal)[index] >= level).astype(int), rising


def edge_figures(time, gates, rising, level, period=CLOCK_PERIOD):
    """Spread of DAC switch edges against the clock, and the most edges in one period.

    Each edge is placed in the period that the last rising clock edge starts.
    A window that follows the clock has every edge at one of two fixed delays,
    so the spread is the wider of the two clusters.
    """
    time = np.asarray(time, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2:
        raise ValueError("edge figures need two clock edges or more")
    offsets, counts = [], np.zeros(rising.size - 1, dtype=int)
    for gate in gates:
        high = np.asarray(gate) >= level
        edges = time[1:][high[1:] != high[:-1]]
        edges = edges[(edges >= rising[0]) & (edges < rising[-1])]
        slot = np.searchsorted(rising, edges, side="right") - 1
        offsets.append(edges - rising[slot])
        counts += np.bincount(slot, minlength=rising.size - 1)
    offsets = np.concatenate(offsets)
    if offsets.size == 0:
        raise ValueError("no DAC switch edges in the record")
    clusters = [offsets[offsets < period / 2], offsets[offsets >= period / 2]]
    spread = max(np.ptp(cluster) for cluster in clusters if cluster.size)
    return spread * 1e12, int(counts.max())


def filter_delay(corner):
    """d_cosim output delay of the corner, from the filter's routed timing."""
    name = corner.name if corner.name in FILTER_DELAY else PROCESS_CORNER.get(corner.process)
    if name is None:
        raise ValueError(f"no filter clock-to-output figure for corner {corner.name!r}")
    return FILTER_DELAY[name]


def run(corner, codes, words, amplitude, frequency, directory, name="loop", header=None):
    """The whole circuit from power-down through release and RECORD_CLOCKS settled clocks."""
    f_code, q_code = codes
    fn2_sources, fn2_pins = word_pins("fn2", words[0], corner.vddd)
    fd2_sources, fd2_pins = word_pins("fd2", words[1], corner.vddd)
    record_start = RELEASE_S + SETTLE_S
    stop = record_start + (RECORD_CLOCKS + 2) * CLOCK_PERIOD
    code_lines = "\n".join([spice.code_sources("f", f_code, F_BITS, corner.vdd),
                            spice.code_sources("q", q_code, Q_BITS, corner.vdd), fn2_sources, fd2_sources])
    deck = DECK.format(root=spice.ROOT, filter_delay=filter_delay(corner), vdd=corner.vdd, vddd=corner.vddd,
                       edge=EDGE, high=CLOCK_PERIOD / 2 - EDGE, period=CLOCK_PERIOD, release=RELEASE_S,
                       release_edge=RELEASE_S + EDGE, half_amplitude=amplitude / 2,
                       negative_half_amplitude=-amplitude / 2, frequency=frequency, codes=code_lines,
                       fn2_pins=fn2_pins, fd2_pins=fd2_pins, stop=stop, record_start=record_start,
                       name=name)
    log = spice.run(deck, directory, name, header=header or corner.header, netlist=corner.netlist)
    power = spice.figures(log).get("p_mw")
    if power is None:
        raise spice.SimulationError(f"{name} printed no p_mw")

    table = spice.read_table(directory / f"{name}.txt", 9)
    time, dout, dx, clock = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    level = corner.vddd / 2
    dout_bits, rising = sample_bits(time, dout, clock, level)
    dx_bits, _ = sample_bits(time, dx, clock, level)
    after = rising > RELEASE_S

    # DAC edges and loop timing against GCLK, which clocks the comparator and the window
    settled = time > record_start
    gclk, latch, mux, window = (table[settled, k] for k in (7, 8, 9, 6))
    sampling = blocks.crossings(time[settled], gclk, level)
    spread, transitions = edge_figures(time[settled], [table[settled, 4], table[settled, 5]], sampling,
                                       corner.vdd / 2)
    timing = blocks.loop_timing(time[settled], gclk, latch, mux, window, level)
    return Run(dout_bits[after], dx_bits[after], power, spread, transitions, timing)
