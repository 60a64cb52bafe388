Model bench
===========

1. Design
---------

The ``model`` bench sets the loop model of the Pacora architecture, section 8, from ngspice
runs of the schematic blocks at the corner, and then runs that model at −6 dB of the corner's
full scale. It is a command bench (``python3 -m benches.model``) and simulates its blocks
through the sign-off header and cell netlist, so every term comes from the same corner as the
SNDR it sets. Every figure below comes from the model with schematic block runs. None is from
an extracted layout, and none is from a whole-circuit transistor run.

The block runs take about two minutes of one core and the model about ten seconds. A failed
simulation, an unparsed figure or a fit that misses its records stops the bench with a non-zero
exit.

2. Block runs
-------------

Each block run is one ngspice deck in the run folder, named in the first column below. The
loaded resonator is the trim fixture, with gm_in biased on the 100 Ω source, the DAC powered and
the comparator driving a kit mux select.

=================  ==========================================  ============================================  ===========================================
run                blocks                                      analysis                                      terms
=================  ==========================================  ============================================  ===========================================
trim_f, trim_q,    loaded resonator                            AC pole fit, DAC idle, comparator in reset    F and Q codes, trimmed f0 and Q
trim_check
loaded_idle        loaded resonator at the trimmed codes       op, AC from the input, I1 and I2 over f0      node common modes, transfers to N2,
                                                               ±3 %, .noise at 240 MHz                       noise with the DAC idle
dac_op             bias, dac                                   op with the window open, outputs held at      IA and IB for v = +1 and v = −1
                                                               the node common modes
loaded_drive       loaded resonator at the trimmed codes       as loaded_idle, DAC driving v = +1 with its   transfers and noise with the DAC driving
                                                               DC current taken out by bench sources
dac_window         bias, dac, comparator, kit buf_4, mux2      transient, 8 clocks, comparator on GCLK       window start and width, decision and
                   and dfrbp_1                                 at 100 µV, through latch, mux and gates       loop edges
ring               loaded resonator at the trimmed codes,      trim state: V toggling, comparator            f0 and Q of the running loop, by
                   kit buf_4 clocks                            clocked, 20 µA for 1 ns into N2, kicked       matrix pencil
                                                               run minus the unkicked run over 100 ns
comparator_trip    comparator, kit buf_4 and mux2              transient, ±1 mV ramp over 32 clocks each     offset and hysteresis
                                                               way, 100 Ω source per side
aperture           comparator, kit lgcp_1, buf_4 and mux2      transient, 41 clocks, a 10 mV input stepping  sampling instant after GCLK's mid-rail
                                                               to −10 mV 25 ps later each clock              crossing, from which the window is dated
=================  ==========================================  ============================================  ===========================================

3. Model from the block runs
----------------------------

3.1 Resonator
~~~~~~~~~~~~~

The model holds the node equations of the loop model study (Loop model and ideal-loop study,
section 1). From each AC state the bench takes Z21 = V2/I1, Z22 = V2/I2 and Zin = V2/Vin. A pole
fit of Z21 gives f0 and Q, and the curvature of 1/Z21 gives Gm/C². At f0 the ratio Z22/Z21 is
(G1 + jω0C)/Gm, which gives C and G1, and the magnitude of Zin/Z21 is gm_in. The two integrators
need not have equal gm. The model takes their geometric mean, which keeps f0, and scales
whatever enters N1 (input and IA) by the N1-to-N2 gm over that mean, which keeps Z21. The node
equations must match all three AC records within 5 % over the sweep (``fit_error_pct``).

The DAC loads the nodes only while it drives, so each term of the state matrix is averaged
between the idle and drive states with the window's duty. Both AC states are taken from an
operating point, with the clocks static, and neither can show what switching does to the nodes.
The model therefore takes f0 and Q from the ``ring`` run, in which the DAC switches every clock
and the comparator is clocked with its own delay behind the DAC clock, as in the top. The N2
loss takes up the difference to the averaged Q, and the trimmed f0 and Q are printed beside the
ring's. The ring is fitted by matrix pencil from 5 ns after the kick, and the strongest mode
within 20 % of the trimmed f0 is taken. Its misfit is printed as ``ring_residual_pct``.

3.2 DAC, window and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

IA and IB are the differential currents drawn from N1 and N2 for v = +1 (Pacora architecture,
section 3). The model uses the mean of both polarities, and the difference between them over
that mean is the DAC polarity term. The window is the rectangle of the same charge and centroid
as each cell's current after the comparator's sampling edge, which is the fall of the
comparator's internal CLKB. It is averaged over five windows, which hold both polarities after
both bits. The window is measured from GCLK's mid-rail crossing and then dated from the instant at
which the comparator in effect samples, halfway between the last input step that gave one bit
and the first that gave the other in the aperture run (``comparator_aperture``).

The comparator's trip points are read on a rising and a falling ramp. Because the model adds its
offset to the N2 voltage, the offset is minus the mean of the two trip points, and the
hysteresis is the rising trip point less the falling one. Both are resolved to the ramp step of
62.5 µV. The comparator uses nominal devices, so the offset is the systematic part only and
holds no mismatch.

3.3 Noise and jitter
~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the input
noise is an estimate from .noise and is labelled so. The output noise at 240 MHz is referred to
the differential input through each state's own gain, and the two states are combined in power
with the window's duty. The estimate holds the 100 Ω source, gm_in, the resonator and the DAC
cells, and leaves out the comparator's sampled noise. The decks select the Sparse solver, because
KLU breaks .noise. The bench clock adds a fixed 1 ps rms on each DAC edge.

4. SNDR
-------

The bench runs the model at 0.5·V_FS on eight coherent tones between 239.12 and 240.91 MHz, each
2^17 clocks long after 1024 settling clocks, with seed 1 for the noise and jitter draws.
``sndr_db`` is the worst of the eight DOUT figures in 2 MHz around 240 MHz, with the
Blackman-Harris window of the loop model study, section 5. ``sndr_off_db`` is the same with the
filter off.

The filter runs with FN2 = F00h (−1.00) and FD2 = F80h (−0.50) in 12-bit words with 8 fractional
bits. The specification's SNDR row is taken with the filter on. In the ideal-loop study
(Loop model and ideal-loop study, sections 6 and 7) no setting beat the filter off, and this
one was the best found at Q = 80 and infinite Q, within 1 dB of the filter off on the mean and
the worst tone. It also acts on the loop (DOUT differs from DX), so the row is taken with the
filter really on.

5. Results
----------

The block terms and SNDR at the three corners are listed below, from
``signoff sim signoff/pacora.toml model --corner CORNER`` on the schematic. Each figure comes
from the model with schematic block runs, and its run is named in the second column.

====================================  ================  ========  ========  ========
figure                                run               tt        slow      fast
====================================  ================  ========  ========  ========
F code, Q code                        trim_check        142, 18   50, 5     245, 29
trimmed f0 (MHz)                      trim_check        239.67    240.35    239.95
trimmed Q                             trim_check        76.6      81.0      68.1
f0 with the DAC driving (MHz)         loaded_drive      240.02    241.60    239.90
Q with the DAC driving                loaded_drive      49.9      65.2      41.2
f0 of the running loop (MHz)          ring              229.83    226.50    230.52
Q of the running loop                 ring              26.1      13.1      16.6
ring misfit (%)                       ring              3.2       4.3       1.8
node equation misfit (%)              loaded_idle,      0.56      1.05      0.31
                                      loaded_drive
gm_in (µS)                            loaded_idle       204.5     158.1     233.8
IA (µA)                               dac_op            18.54     10.26     30.47
IB (µA)                               dac_op            −44.35    −24.56    −72.82
IB/IA                                 dac_op            −2.392    −2.395    −2.390
DAC polarity, IA and IB (%)           dac_op            < 0.001   < 0.001   < 0.001
window start (ps)                     dac_window        1609.7    1619.0    1595.1
window width (ps)                     dac_window        1637.3    1731.2    1606.5
comparator offset (µV)                comparator_trip   0.0       0.0       0.0
comparator hysteresis (µV)            comparator_trip   67.7      69.8      −58.2
input noise, estimate from .noise     loaded_idle,      55.1      55.1      59.4
(nV/√Hz)                              loaded_drive
bench clock jitter (ps rms)           fixed             1         1         1
V_FS (mV, differential peak)          all               97.8      72.0      139.8
sndr_db, filter on, worst tone (dB)   model             19.8      13.2      13.5
mean of eight tones, filter on (dB)   model             25.5      20.6      22.1
sndr_off_db, worst tone (dB)          model             18.0      13.0      13.3
====================================  ================  ========  ========  ========

The specification's SNDR limit of 46 dB is missed at every corner. The running loop rings 10 to
14 MHz below the trimmed f0, with a Q of 13 to 26 against the trimmed 68 to 81, so the
noise-transfer notch sits outside the 2 MHz band. The trim takes f0 and Q from an operating
point with the DAC idle and the comparator in reset, where the switching of the DAC cells and
the comparator's clocked input do not act. Driving the DAC statically lowers Q by itself (50 at
tt), but moves f0 little. The window ends 122 ps (tt) to 225 ps (slow) after the next sample,
which leaves a z^-3 residue that the model carries.

A comparator hysteresis of one ramp step means that the two trip points fell in neighbouring
steps. The negative figure at the fast corner favours a change of decision. Both terms are far
below the N2 swing of the running loop, about 60 mV rms in the model at tt.

6. Agreement and wake-up figures
--------------------------------

The loop bench compares its 512-clock transistor bitstream with this model through
``model.agreement``. The functions are listed below.

======================================================================  =============================================================
function                                                                returns
======================================================================  =============================================================
``agreement(dout, amplitude, frequency, model_loop, impairments,``      ``Agreement`` with ``agree_tone_db``, ``agree_noise_db``, the
``lookahead_filter=PRODUCT_FILTER, runs=16)``                           transistor and model tone and noise (dBFS)
``wake_us(dout, frequency, settled_clocks=512, window=96,``             wake-up time from power-down release (µs), float
``tolerance_db=1.0)``
``sliding_tone_dbfs(bits, frequency, window=96)``                       tone estimate per window end (dBFS), array
======================================================================  =============================================================

``dout`` is one bit per clock (0/1 or ±1), ``amplitude`` the differential input peak in volts
and ``frequency`` the input frequency. The tone is the Blackman-Harris main lobe at that
frequency and the noise is the rest of ±20 MHz around 240 MHz, with the tone's bins refilled at
the band's mean density. The model runs the same number of clocks after 1024 settling clocks,
16 times, with seeds 1 to 16 and the input phase stepped by 2π/16, and its tone and noise powers
are averaged before the difference is taken. In 32 model records of 512 clocks at tt, the
noise scattered by 0.6 dB rms between seeds, and the average of 16 brings the model's share of
that scatter to about 0.15 dB.

``wake_us`` takes a record that starts at the first clock after power-down release. Its settled
value is the tone of the last 512 clocks. A Hann window of 96 clocks (0.3 µs) slides over the
record, each estimate is dated at the end of its window, and the figure is the end of the first
window after which every estimate stays within 1 dB of the settled value. In model records of
20000 clocks at Q = 50 and 80, the 96-clock estimate stayed within 0.6 dB of the 512-clock value,
which leaves the rest of the 1 dB for settling. A 64-clock Hann window reached 0.75 dB and a
64-clock Blackman-Harris window passed 1 dB. The figure can never be shorter than 0.3 µs. A
record whose last estimate is outside the tolerance raises ``NotSettled``, so the row fails
instead of taking a value.

Both figures raise an error for a record that is not bits, is shorter than 64 clocks (or than
the settled part and one window), or comes with a non-positive amplitude or frequency.
