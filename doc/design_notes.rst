===================
Pacora design notes
===================

1. Look-ahead filter against resonator Q
========================================

The ideal discrete-time loop was run before the transistors were polished, for
Q = 40, 50, 80 and infinite, with the filter off and over a search of fn2, fd2
and word length. The command is ``python3 -m model.study``, and its full tables
are in the loop model chapter (Loop model and ideal-loop study, section 4). The
result at -6 dBFS, DOUT, 2 MHz, mean and worst of eight tones across the band,
is summarised below.

===  ===============  =======================  ===================
Q    filter off (dB)  best filter (dB)         fd2 = 1.09 (dB)
===  ===============  =======================  ===================
40   40.7 / 32.9      40.7 / 32.9              no tone / 31.4
50   42.4 / 36.7      42.4 / 36.7              no tone / 29.0
80   46.4 / 41.6      46.5 / 42.5              no tone / 31.4
inf  51.1 / 47.0      50.9 / 47.3              no tone / 35.1
===  ===============  =======================  ===================

The filter does not reach 46 dB on the worst tone at Q = 80, and it adds
nothing that the spread between tones does not hide. The comparator error
reaches DOUT through Hdf/(1 + Hdf L) and the input through Hin Hdf/(1 + Hdf L),
so their ratio does not depend on the filter, and the one-bit requantisation
of y adds its own error. Only resonator Q lowers the in-band error. With the
filter off, Q = 160 gives 51.3 / 48.0 dB. The paper's fd2 near 1.09 makes the
state diverge unless it saturates, and a 12-bit word with 8 fractional bits
keeps ``|y|`` below 2.6 for fd2 <= 1 without saturating.

The product words are FN2 = F00h (-1.0) and FD2 = F80h (-0.5), the best
setting found at Q = 80, so that the filter is in the loop as specified. Q is
trimmed to 80 in this first cut. The sndr row needs Q near 160, which the Q
code can reach at the typical corner but which leaves little margin for the
mismatch yield row (section 4).

2. Operating points at the slow corner
======================================

The table below lists the Gm-cell devices of the loaded resonator at ss,
1.08 V, -20 C, with F = 128 and Q = 16, from the ``operating_points`` bench
(``signoff sim signoff/pacora.toml operating_points --corner slow``, schematic)
on the present resonator and gm_in.

========================  ======  ======  ======  ========  ======
device                    ID uA   VGS V   VDS V   VDSAT V   VTH V
========================  ======  ======  ======  ========  ======
integrator A rail source   574.7   0.507   0.179     0.122   0.432
integrator A main NMOS      96.4   0.407   0.405     0.113   0.357
integrator A main PMOS      91.3   0.493   0.496     0.112   0.452
integrator A diode NMOS     92.3   0.405   0.405     0.112   0.357
integrator A diode PMOS     95.7   0.496   0.496     0.113   0.452
integrator A cross NMOS     98.7   0.405   0.405     0.112   0.357
integrator A cross PMOS    100.3   0.496   0.496     0.113   0.452
integrator B rail source   574.4   0.507   0.179     0.122   0.432
integrator B main NMOS      92.5   0.405   0.407     0.112   0.357
integrator B main PMOS      97.2   0.496   0.494     0.113   0.453
gm_in rail source           17.3   0.507   0.190     0.122   0.432
gm_in NMOS                   9.4   0.410   0.407     0.112   0.361
gm_in PMOS                   7.7   0.480   0.482     0.111   0.431
========================  ======  ======  ======  ========  ======

The inverters need the sum of an NMOS and a PMOS gate voltage, 0.90 V here,
and the rail source keeps 57 mV above its saturation voltage. In the first cut
the inverters ran at 3.6 uA/um with L = 0.25 um and needed 0.97 V, so the rail
sources were left with 0.10 V and ran in triode (margin -53 mV). The NMOS now
runs at 2 uA/um with L = 0.5 um, whose threshold is 60 mV lower, and the PMOS
at 0.8 uA/um (section 7.1).

3. Trim over corners
====================

The trim search fits 1/f0 and 1/Q linearly in the F and Q codes from two AC
runs each, then checks the codes around the prediction. The table below holds
the ``resonator`` bench at every corner and temperature (schematic, loaded as
in the loop).

=======  ======  ======  ======  =======  =====  ==================  ===================
corner   temp C  F code  Q code  f0 MHz   Q AC   f0 at F = 0 (MHz)   f0 at F = 255 (MHz)
=======  ======  ======  ======  =======  =====  ==================  ===================
tt          -20     142      10   239.80   73.1               418.6                179.0
tt           27     150      17   239.86   80.2               428.6                183.3
tt           85     157      25   240.20   83.9               437.5                187.7
slow        -20      56       4   240.26   84.8               318.5                128.4
slow         27      67      11   239.87   73.3               332.9                134.4
slow         85      78      20   239.66   80.2               347.2                140.8
fast        -20     245      14   240.21   74.0               517.4                235.1
fast         27     252      20   239.76   65.0               524.6                238.3
fast         85     255      29   240.65   76.8               529.7                241.1
=======  ======  ======  ======  =======  =====  ==================  ===================

The ring-down reads a higher Q than the AC fit for the same codes: 146, 135 and
133 at tt for -20, 27 and 85 C (``ringdown`` bench, schematic), against 70 to
82 from the AC fit. In the AC run the comparator clock is held low, while in
the ring-down it is clocked, and its loading differs between the two phases.
The trim target is an AC Q, so the Q that the loop sees is nearer 140.

4. Design failures
==================

Each failure met in this first cut is listed with its cause and fix.

4.1 Q units leaked current at code 0
------------------------------------

The first Q bits were cross-coupled inverter pairs on rails of their own, fed
by long PMOS copies of the bias unit. Their NMOS gates sit at the node common
mode, so each pair drew its NMOS current from the resonator nodes whatever its
source gave, and an unpowered bit was still a negative resistance. The loaded
resonator came out unstable at every code and the two node pairs settled at
different common modes (0.35 V and 0.46 V). The pairs are now current starved
at both head and foot by matched long-channel copies of the bias units, and
switched off at both ends.

4.2 Q code moved f0
-------------------

Long-channel pairs (L = 6 um) made the LSB small, but their gate capacitance
appears only when a bit is on, so the Q code moved f0 from 224 MHz to 152 MHz.
The starved pairs are short-channel devices of 0.3 um and 0.6 um width, and
the Q code now leaves f0 within 0.1%.

4.3 F switches floated off
--------------------------

A single switch between the two capacitors of a differential F bit had no DC
path, and the operating point put both of its terminals at 1.09 V, so every
switch was off with its channel in series with the capacitors. The resonator
Q fell to 3. Each side now has its own NMOS switch to VSS.

4.4 Common-mode loop gain near one
----------------------------------

With diode and cross inverters at half the size of the main inverters, the
common-mode gain around the two integrators was 0.9, and a small DC current
from the Q units was enough to split the node common modes. The diode and
cross inverters now equal the main inverters, which puts the loop gain below
one half. The cm_kick bench shows 0.7% to 1.9% overshoot over corners.

4.5 DAC window opened before the flop output
--------------------------------------------

The first DAC delay (about 250 ps) was shorter than the flop's clock-to-output
plus its clock inverter, so each pulse began with the previous bit, and the
comparator sampled on the undelayed clock while the window closed 0.4 ns
later. The DAC now delays the clock by about 460 ps with loaded inverters and
exports the delayed clock (CLKD), which also clocks the comparator. The window
then closes on the sampling edge, as the model assumes.

4.6 Node swing beyond the inverters' linear range
-------------------------------------------------

With 20 uA and 48 uA DAC currents on 0.7 pF nodes, one pulse moved N2 by about
0.15 V differential, and the loop settled into swings of 0.35 V to 0.42 V. A
ring-down with the DAC switching every clock (the model bench's ring run) read
f0 = 229.8 MHz and Q = 26 at tt against a trimmed 240 MHz and an AC Q of 77.
Shrinking the DAC's current-source and switch capacitance changed nothing
(228.7 MHz, Q = 24), while a quarter of the DAC current gave 235.7 MHz and
Q = 64, so the cause is the swing and not switched-capacitor loading. The
resonator was scaled twice, each time doubling every inverter, rail source,
Q unit and capacitor: the last step (1 mA a cell, gm about 4 mS) reads
237.0 MHz and Q = 49 in the same run. The remaining shift still lowers the
loop's notch and the model's SNDR.

4.7 Pole fit badly conditioned
------------------------------

The trim's fit of 1/H as a + b s + c s^2 used s in rad/s, which spans 18
decades between columns, and returned f0 0.25% high on an exact second-order
response. s is now taken in units of the peak's angular frequency, and the
unit test holds f0 to 1e-4.

4.8 Ring-down envelope floor
----------------------------

A low-Q ring falls below the record's floor within 100 cycles, and a log fit
over all cycles then read Q = 44 for a Q of 30. The envelope is half the
peak-to-peak swing of each cycle, and the fit stops where the envelope drops
below 2% of its first value.

4.9 Trim at the top of the F range at the fast corner
-----------------------------------------------------

After the second scaling the fast corner trims to F = 245, 252 and 255 at
-20, 27 and 85 C, and reaches 240.65 MHz at 85 C with the code at its top.
The row still holds (240 MHz ±2%), but the fixed node capacitance must grow by
about 5% to give the fast, hot corner the same margin as the others.

4.10 Measurements lost between ngspice plots
--------------------------------------------

The powerdown bench's second transient opens a new plot, and the first run's
figure could not be read there. The figure is now printed before the second
run and read back as tran1.i_ua.

4.11 Headroom at the slow corner
--------------------------------

The rail sources run in triode at ss, 1.08 V, -20 C (section 2). This is not
fixed in this first cut. Longer NMOS (L = 0.5 um, 60 mV lower threshold) and
wider inverters lower the rail, but the inverter's gm per gate capacitance
then falls and the F range shrinks. It stays open in the pending list.

4.12 Loop timing at the slow corner
-----------------------------------

At ss, 1.08 V, -20 C the whole loop does not convert: the DAC switches four
times in some periods and its edges spread over 1.15 ns against the clock
(``loop`` bench, CI run). CLKD lags CLK by about 0.6 ns there, the comparator
needs 0.6 to 1.0 ns, and the mux another 0.25 ns, so x reaches the output flop
after the falling edge that should capture it. The delay that keeps the DAC
window behind the flop's output and the comparator's decision time share the
same half period. Either the comparator must be faster at the slow corner, or
the window must open on a separate, later edge than the one that clocks the
comparator. This is open.

4.13 Mismatch yield of the ring-down
------------------------------------

With codes fixed at the nominal trim, 19 of 40 samples at slow, -20 C and 25
of 40 at 85 C ring down with Q >= 30 (``ringdown_mc``, CI run). The trim aims
at an AC Q of 80, which the clocked ring-down reads as 150 to 300 at the slow
corner, so mismatch in the neg-R units pushes many samples into oscillation.
The Q target must be set on the clocked ring-down, with a margin taken from
the mismatch spread, before the Q code is chosen. This is open.

5. Results of the first CI run
==============================

The whole-loop figures from the CI run (``signoff run signoff/pacora.toml``,
schematic) are listed below. The model figures use block terms from the same
corner.

==========================  ======  =======  ======
figure                      tt      slow     fast
==========================  ======  =======  ======
notch_db                    19.55   -2.49    23.92
wake_us                     0.94    none     0.88
p_mw                        2.51    1.27     4.52
agree_tone_db               0.20    5.81     0.25
agree_noise_db              0.12    13.32    1.18
DAC transitions per period  2       4        2
DAC edge spread, ps         50      1150     50
V_FS, mV                    95.5    69.5     136.5
model sndr_db, worst tone   33.71   35.36    33.93
model sndr_db, filter off   31.30   35.86    31.07
==========================  ======  =======  ======

The filter on (FN2 = F00h, FD2 = F80h) reads 2 to 3 dB above the filter off at
tt and fast in the model with block terms, against less than 1 dB in the ideal
loop. The transistor loop with the filter off at tt, in an earlier exploration
run, gave DOUT equal to DX in every clock, as the bit table requires.

6. Second circuit
=================

This section covers the ring-down in one trim state, the loop timing without a
flop between comparator and DAC, the comparator's kickback, the bias with its
real load, a first attempt at the resonator for Q 160, the product filter
words and the first drawn piece of the resonator. Figures name their command
and are from the schematic unless marked model or extracted.

6.1 Ring-down in the trim state
-------------------------------

Every ring bench now runs the loaded resonator in one state: the comparator
and the DAC on one clock, v toggling every clock a quarter period after the
rising edge, the input grounded through its 100 ohm source. A 20 uA, 1 ns
current kick into N2 at 40 ns gives a ring of about 12 mV differential. The
toggling DAC forces a line at 160 MHz of about 27 mV at tt, so the ``ringdown``
bench runs the state twice, with and without the kick, on one 20 ps grid and
takes the difference. Before the kick the difference is below 1 uV, and the
ring falls to 0.03% of its cycle-5 envelope by the end of the record at tt,
-20 C.

The tail figure is the largest envelope ratio over 95 cycles, taken from
every cycle after cycle 5 at which the ring is still above 1% of its cycle-5
envelope. A clean decay gives the ratio of cycles 100 and 5, and a ring that
settles on a floor above 1% gives about one. The record runs until a ring of
the trimmed AC Q has fallen below 1%, with 25% margin, and ``decayed`` reports
whether it did.

Each mismatch sample (``ringdown_mc``) runs the state once, kicked, for 60
cycles, and fits damped modes by matrix pencil from cycle 5. The least damped
strong mode within 20% of f0 is judged, so a sustained or growing mode beside
the ring fails the sample, and the ring_decays window is taken from its Q as
exp(-95 pi / Q), which reaches 0.5 at Q = 430. A fit that leaves more than 10%
of the record unexplained is refused. On the kicked records of the tt
ring-down the pencil fit and the difference agree within 2% in Q from 40
cycles on.

6.2 Loop timing
---------------

The comparator samples on the GCLK rising edge, and its reset at GCLK fall
freezes x in the SR latch. The DAC window is the NOR of CLK and CLK delayed by
two inverters with 30 fF, so it opens t_open after GCLK fall and closes as
GCLK rises. The filter captures x and launches s+ and s- on the rising edge,
and the kit mux2 drives v into the window gates. A kit flop retimes v for DOUT
on the rising edge, where v(n) is still held, outside the loop. The d_cosim
output delay is 0.96 ns at slow and 0.42 ns at fast from the last routed
filter, and 0.64 ns at tt, scaled from slow by the ratio of the typical and
slow Liberty clock-to-output of sg13g2_dfrbp_1 (the flow was not timed at
tt). Wire loads of 0.15 fF/um on the estimated route lengths are placed on
GCLK, the mux select, DX, s+, s-, v, VBP and VBN.

The edges of the loop bench at slow (``signoff sim signoff/pacora.toml loop
--corner slow``, worst case over 512 clocks, times after the GCLK rise) are
listed below for the first-cut comparator and for the comparator with
neutralisation.

=============================  ====================  =======================
edge                           first-cut comparator  neutralised comparator
=============================  ====================  =======================
latest SR latch decision       1205 ps               1062 ps
margin to GCLK fall            357 ps                500 ps
latest mux output              1485 ps               1339 ps
window opens                   2005 ps               2007 ps
margin, mux to window          520 ps                668 ps
window closes                  172 ps after rise     172 ps after rise
=============================  ====================  =======================

With the first-cut comparator the loop at slow gave notch 18.68 dB,
agree_tone 0.76 dB, agree_noise 0.47 dB, two DAC transitions per period and
a 27.6 ps edge spread, with wake-up at 1.125 us. With the neutralised
comparator and an output-cascode DAC it gave notch 19.36 dB, agree_tone
1.07 dB and agree_noise 2.76 dB. That DAC is not in the design (section 6.4).

6.3 Comparator kickback
-----------------------

Cross-coupled 6.2 fF cap_cmim neutralisers from each input to the opposite
input-pair drain, and a reset of XP and XN, cut the differential kick. The
comparator bench at slow gives the figures below.

===============================  ==========  ===========
figure                           first cut   neutralised
===============================  ==========  ===========
differential kick                1.06 fC     0.39 fC
single-ended kick                8.7 fC      17.9 fC
hysteresis                       0.13 mV     0.019 mV
decision at 10 uV, 1 mV, 100 mV  980, 679,   1234, 871,
                                 346 ps      537 ps
regeneration time constant       71 ps       78 ps
===============================  ==========  ===========

In a ring-down of the first-cut resonator at slow with the comparator clocked
and the DAC static, Q went from 41,000 (a sustained limit cycle) to 78.8. The
comparator still moves f0 by -0.83 MHz and 1/Q by +0.0008 between held and
clocked, against 0.1 MHz and 0.0005. A preamplifier has no headroom at slow
(input common mode 0.47 V, VSG 0.55 V).

6.4 DAC
-------

The sinks were widened to 1.1 um, which brings the source-sink imbalance at a
node common mode of 0.38 V from 32% to 2% at slow and from 19% to 11% at tt.
The ``dac_ratio`` bench gives IB/IA of 2.391, 2.394 and 2.388 at tt, slow and
fast against 12/5. Between DAC idle and switching, f0 still moves 0.70 MHz and
1/Q 0.0024 with the first-cut output stage. An output-cascode stage reached
0.20 MHz and 0.0015, and 0.000 MHz and 0.00002 at zero current, but it was
left out because it needs about 0.35 V below the node common mode. A forced
20 mV line at 160 MHz with the DAC idle moves f0 by the same 0.21 MHz, so the
rest of the shift is the resonator's own nonlinearity.

6.5 Bias
--------

The constant-gm core now runs on long devices of its own (MP1, MP2 w=6u l=2u
m=4, MN1 w=12u l=6u, MN2 w=32u l=2u m=2 for K = 16) with about 194 mV across a
10 kohm rppd at tt, against 80 mV in the first cut. Two driver branches carry
the core's current to VBP and VBN, so the blocks' gate load sits outside the
self-biased loop, and a slew assist pulls VBP down after release until a
copy on VBP carries 83% of the core's current. The unit devices and their
current (10 uA at tt) are unchanged. Bias power at tt is 144 uW.

The ``bias_start`` bench now hangs the real gm_in, resonator and DAC on VBP
and VBN. The start-up times (ns, limit 500) are listed below.

==================  ========  ====  ====  ====  ==========
bias                load      tt    slow  fast  slow, 85 C
==================  ========  ====  ====  ====  ==========
first cut           real      795   998   711   1162
second circuit      real      214   237   206   275
==================  ========  ====  ====  ====  ==========

Over 20 fixed-seed mismatch samples at slow (``bias_mismatch``), the spread
of the PMOS unit current fell from 7.29% to 1.48% at -20 C and from 4.73% to
0.98% at 85 C, and that of the NMOS unit from 11.3% to 4.1% and from 7.2% to
2.7%. The ``bias_loop`` bench breaks the loop at MP1's gate by Tian's two-run
injection: the positive loop gain is 0.447, 0.450 and 0.456 at tt, slow and
fast, its largest value is at DC, and the first cut reads 0.50 to 0.53 on the
same bench. A core with K cut to 3 reads 0.91.

6.6 Resonator for Q 160, first attempt
--------------------------------------

The first cut's sigma(1/Q) by device group at slow, with the codes fixed and
mismatch on one group at a time over 20 seeds, is listed below with its noise
shares at N2 (646 nV/sqrt(Hz) at -20 C). The figures come from a study script
run against the schematic outside the sign-off configuration, which kept every
other device's mismatch off with mm_ok=0. The script followed the attempt's
device names and is not part of the project.

===============  =================  ================  ===========
group            sigma(1/Q), -20 C  sigma(1/Q), 85 C  noise share
===============  =================  ================  ===========
main inverters   0.00029            0.00041           31%
diode inverters  0.01101            0.00771           32%
cross inverters  0.01073            0.00733           35%
Q units          0.00035            0.00076           below 1%
bias             0.00004            0.00139
gm_in            0.00007            0.00008           1.5%
all devices      0.0168             0.0113
===============  =================  ================  ===========

The attempt replaced the diode and cross inverters with a common-mode loop:
12 kohm rppd sense resistors from each output to a common node, 600 fF across
them, and an NMOS bleeder from each rail that takes rail current as the output
average rises. Main inverters were NMOS 56u/0.5u and PMOS 115u/0.35u on a
120-unit rail source, F widened to 9 bits and Q to 7 bits with 3 um head and
foot sources (LSB 0.0006 to 0.0008 in 1/Q), and gm_in was widened four times.
It trimmed to within 0.3 MHz of 240 MHz and Q 142 to 157 at five corner and
temperature points, kept 73 mV of source margin at slow, -20 C, and carried
90% of its noise in the main inverters. It was not taken into the design:
sigma(1/Q) was 0.0057 over 7 samples at slow, -20 C, because the fixed
resistor loss does not follow gm while gm follows the bias; the common-mode
kick overshot by 651%; and its operating point failed at fast, -20 C with one
bleeder size and latched with another. The next step is a loss that scales
with gm, for example a bias-fed positive conductance in place of the fixed
resistors, and a common-mode loop with its own compensation.

6.7 Product filter words
------------------------

FN2 = F00h and FD2 = F80h leave v = x in exact arithmetic, because c(n) =
-x(n-2)/2 + c(n-2)/2 never reaches one. The ideal loop at Q 160 was searched
over fn2 from -1.5 to 1.5 and fd2 from -0.5 to 1.3 for settings in which v
differs from x in more than 1% of clocks in floating point, and the best
were verified over eight tones (worst tone, -6 dBFS, model).

=====  =====  ==========  =========  ==========
fn2    fd2    worst (dB)  mean (dB)  v != x
=====  =====  ==========  =========  ==========
off    off    48.04       51.28      0%
+0.40  +1.00  46.92       49.72      16%
+0.30  +0.90  44.98       47.77      12%
+0.10  +0.70  44.08       49.05      8%
=====  =====  ==========  =========  ==========

The best active setting, FN2 = 066h (+0.398) and FD2 = 100h (+1.0), costs
1.1 dB on the worst tone and 1.6 dB on the mean against the filter off in the
ideal loop. fd2 = 1 puts the filter's poles on fs/4, and at 0 dBFS its state
grows to about 59 in floating point and the 12-bit word saturates. With these
words the sign-off run of the second circuit (``signoff run
signoff/pacora.toml`` on a clean clone, commit 5dd6ac2) gave a model tone of
+1.56 dBFS at slow for a -6 dBFS input, against -6.39 dBFS on the transistors,
and a noise disagreement of 7.3 dB at tt and 8.9 dB at slow, while the tone
agreed within 0.2 dB at tt and fast. The filter's undamped mode at the signal
frequency keeps whatever state the start-up leaves, so the model and the
transistors part ways. The words were returned to F00h and F80h, and the test
that the product words are active stays in the unit tests as a listed miss.
A setting with fd2 below one, chosen with the block terms of every corner, is
the next step.

6.8 F capacitor bank layout
---------------------------

``layout/resonator.py`` draws the F bank of a 9-bit resonator
(``resonator_fbank``, four node arrays of 511 unit cap_cmim with their NMOS
switches in one common-centroid grid with a dummy ring) from kit PCells
through the klayout module and gdstk. Outside CI it passes the kit's KLayout
DRC with no error and matches its netlist in LVS (4088 devices, 14 ports).
Its extracted area is 69,181 um2, and the wiring adds about 390 fF per node at
code 0 while the range falls by 1.1%. The bank does not yet replace the
resonator's F bits, because the first-cut resonator has eight bits and a
fixed capacitor, and each drawn unit keeps its own switch node, which the
resonator's shared bit node does not.

6.9 Design failures
-------------------

Each failure met in this work is listed below with its cause and fix.

================================  ==========================================  ==========================================
failure                           cause                                       fix
================================  ==========================================  ==========================================
ring read as a floor or high Q    the bench measured the node voltage with    kicked run minus unkicked run, tail over
                                  the DAC line and the comparator in it       every 95-cycle span above 1%
mismatch ring needed two runs     two 100-cycle runs cost about 4 minutes     one run, damped modes over 60 cycles
                                  a sample, over the CI budget
window opened before the mux      t_open of 0.32 ns with 14 fF                30 fF, 0.44 ns at slow
cascode gates coupled N1 and N2   shared, undecoupled gates; node fit off     155 fF to each rail on the gates
                                  by 78%
cascode DAC had no headroom       0.35 V below a 0.34 V node common mode      first-cut output stage kept
input-pair cascode stalled        no decision at slow                         dropped
comparator bench stopped          timestep too small at reltol 1e-4           reltol 1e-5 in that bench
rppd length read in metres        l={lr}u in a parameter                      literal lengths
DAC drive state, second solution  N1 at 0.14 V                                nodeset from the idle state
bias kick stayed on               turn-off device w=1u l=1u too weak          w=4.4u l=1u
bias leaked in power-down         wide MN2 and MDN, 58 nA and 15 nA           series switches MNS and MDS
bias tail 300 ns at slow, 85 C    two close poles in a positive loop of 0.45  VBN driver on VBP, smaller core MN1
slew assist never fired           its reference followed VBP                  reference from MN1/8
assist overshoot 87%              w=1u l=0.5u                                 w=0.5u l=1u
loop gain misread at high f       voltage injection at a capacitive divider   Tian's two-run injection
PCell gave an empty cell          sizes passed as floats                      sizes as strings, empty cells refused
pSD.j, M4.b, M5.c1 in the bank    implant and pad placement, a 0.05 um        switch moved, pads along the track,
                                  enclosure                                   0.1 um margin
dummy ring floated in LVS         via stacks missed the bottom plate          stacks at a fixed height
m on a subcircuit instance lost   ngspice 45 drops m for kit devices inside   m=1 on each device of the unit
                                  a subcircuit unless a kit device has one
PMOS 420u gave negative damping   gate-drain feed-through and excess phase    115u/0.35u (attempt, section 6.6)
no damped Q code at slow          -0.003 of damping at 240 MHz                sense resistors 50k to 12k (attempt)
================================  ==========================================  ==========================================

6.10 Results of the second circuit
----------------------------------

The figures below come from the sign-off run of commit 5dd6ac2 on a clean
clone (``bash .ci/run``, schematic with estimated wire loads), except the
loop and model rows. In that run the product words were 066h and 100h and
the model bench stopped on a kit cell missing from its cell list, so those
rows come from ``signoff sim signoff/pacora.toml loop --corner tt,slow,fast``
and ``signoff sim signoff/pacora.toml model --corner tt,slow,fast`` on the
final content, with the words F00h and F80h.

==========================  =================  ====================  ====================  ====================
figure                      limit              tt                    slow                  fast
==========================  =================  ====================  ====================  ====================
f0, MHz, -20/27/85 C        235.2 to 244.8     239.68/240.28/239.89  239.52/240.46/240.25  239.82/239.95/243.33
F code, -20/27/85 C                            137/150/165           59/72/87              233/247/255
ring Q, -20/27/85 C         at least 30        51.9/50.0/39.2        64.2/56.1/47.0        46.2/38.7/37.5
ring tail, -20/27/85 C      at most 0.5        0.003/0.003/0.001     0.010/0.005/0.002     0.002/0.001/0.000
ring yield, -20 C and 85 C  at least 0.95                            25 of 39, 35 of 40
f0 sigma over the samples                                            0.97%, 0.70%
model SNDR, worst tone, dB  at least 46        35.3                  31.1                  35.7
model SNDR, filter off, dB                     35.3                  31.4                  34.1
in-loop f0, MHz                                237.23                237.08                240.11
in-loop Q                                      49.0                  63.9                  37.1
wake-up, us                 at most 1          0.675                 0.944                 0.516
notch, dB                   at least 15        25.67                 19.52                 24.40
tone against model, dB      at most 1          0.256                 0.767                 0.265
noise against model, dB     at most 3          0.965                 0.922                 0.725
active power, mW            at most 4.5 at tt  2.715                 1.381                 4.862
DAC transitions a period                       2                     2                     2
power-down current, uA      at most 2          0.010                 0.0003                0.589
bias start-up, ns           at most 500        226                   249                   215
common-mode overshoot, %    at most 30         1.8                   2.8                   1.9
source margin, mV           at least 50        60.9                  -53.3                 170.2
bias loop gain              at most 0.7        0.447                 0.450                 0.456
IB/IA                       2.35 to 2.45       2.391                 2.394                 2.388
==========================  =================  ====================  ====================  ====================

In the run of commit 5dd6ac2 the three planted faults were caught: the DAC
clamp slip gave 6.57 uA of power-down current at fast, the DAC ratio slip
gave IB/IA of 2.003 to 2.013, and the filter slip gave 12029 failing cycles.
The bias spread over 20 samples was 1.48% at -20 C and 0.98% at 85 C. One
mismatch sample at -20 C gave no figure, because damped modes missed its
record by 37%, and it counts as a failure. A failing sample that was looked at
(sample 13 at -20 C) holds a line near 230 MHz beside the DAC's 160 MHz line
at the same height in the early and the late half of its record.

At slow the loop bench of the final content puts the latest decision 1276 ps
after the GCLK rise (287 ps before the fall), the latest mux output at
1555 ps, and the window opening at 2006 ps (451 ps after the mux) and closing
172 ps after the next rise.

The whole CI run of commit 5dd6ac2 took 3249 s of wall time on 8 cores and
287 core-minutes (17,204 s of user and system time), against a budget of 150
core-minutes. The 80 mismatch samples, the nine two-run ring-downs and the
three loop benches take most of it, and the loop bench ran about 25 minutes a
corner.

6.11 Attempts on the rows still unmet
-------------------------------------

Each binding row still unmet is listed below with the attempts made so far and
the figure each gave.

==========  ===============================================  ====================================
row         attempt                                          figure
==========  ===============================================  ====================================
sndr        first cut, Q code to an AC Q of 80               33.7, 35.4, 33.9 dB (tt, slow, fast)
sndr        comparator on GCLK, window gates, new bias       35.3, 31.1, 35.7 dB
sndr        resonator with a common-mode loop (section 6.6)  not put in the loop, failed cm_kick
ring_yield  first cut, bench with cycles 5 to 40             19 and 25 of 40
ring_yield  first-cut resonator, new bias, trim-state bench  25 of 39 and 35 of 40
ring_yield  resonator with a common-mode loop (section 6.6)  sigma(1/Q) 0.0057 over 7 samples
==========  ===============================================  ====================================

6.12 Crossed corners, first look
--------------------------------

``make crossed`` was started on the final content with the short benches only
(``signoff sim signoff/crossed/crossed.toml ... --corner C --at temp=T``,
schematic) and reached three of its five corners before this was written. At
ss 1.08 V 85 C, ff 1.08 V 85 C and ff 1.32 V -20 C the trim puts f0 at 239.8 to
240.3 MHz, the bias starts in 183 to 286 ns, the common-mode overshoot is 1.8%
to 2.3%, IB/IA is 2.383 to 2.392 and the power-down current is at most
0.55 uA. The rail-source margin misses 50 mV at ss 1.08 V 85 C (-94.3 mV) and
at ff 1.08 V 85 C (-26.6 mV), as it does at the slow corner, so the headroom
fix of the resonator must hold at low supply and high temperature too. The
passive-crossed corners, the ring-downs and the loop were not run.

7. Third circuit
================

This section covers the headroom of the Gm cells, the F range on the drawn
resonator, a fourth attempt at Q against mismatch, the resonator layout, more
filter words, the run time of the benches and the crossed corners. Sections 3
to 6 describe earlier cuts. Figures name their command and are from the
schematic unless marked model or extracted.

7.1 Headroom
------------

The integrator NMOS went from 24u/0.25u to 48u/0.5u (ng = 16) and the PMOS
from 80u/0.25u to 120u/0.25u (ng = 24), with the diode and cross inverters
alike. The cross excess over the diode pair fell from 7% to 5%, because the
longer NMOS loses less at the node and 7% left a growing pole. gm_in runs on
three bias units instead of five with twice the device width, which keeps its
gm within 5% of the first cut, and its gate-bias resistors fell from 52 to
26 kohm so that the gate bias settles inside the wake-up time. The Q unit's
head and foot sources went from L = 5.3 um to 4 um (about 1 uA a weight),
because the node loss spreads about 0.08 in 1/Q over the corners and the
Q code could not reach an AC Q of 80 at fast, 85 C. The margin of the worst
rail source (``operating_points`` bench) is listed below.

==============================  =========  ========
corner                          first cut  present
==============================  =========  ========
ss, 1.08 V, -20 C (slow)        -53.3 mV   56.4 mV
ss, 1.08 V, 85 C                -94.3 mV   58.0 mV
ff, 1.08 V, 85 C                -26.6 mV   177.0 mV
tt                              60.9 mV    229.7 mV
ff, 1.32 V, 85 C (fast)         170.2 mV   396.4 mV
==============================  =========  ========

f0 still moves 1.52 MHz per 10 mV of VDDA at slow, -20 C and 0.81 MHz at tt,
against a budget of 0.1 MHz, because the output resistance of the L = 0.5 um
rail source sets it even with margin. The .noise estimate at N2 is
82.2 nV/sqrt(Hz) at slow against 76.8 nV/sqrt(Hz) in the first cut.

7.2 F range on the drawn resonator
----------------------------------

The drawn wiring adds about 400 fF to each node, so the four fixed node
capacitors went from 16 um to 5 um squares (380 fF to 37 fF). On the
extraction the trim then sets F = 32 at slow, -20 C and F = 212 at fast,
85 C (``signoff sim signoff/pacora.toml resonator``), which leaves 32 and 43
codes at the two ends. One code moves f0 by 0.3% to 0.4% at these points,
and the f0 spread over mismatch samples at slow is 1.2% (-20 C) and 0.8%
(85 C), so the ends keep more than three sigma.

7.3 Q against mismatch, fourth attempt
--------------------------------------

The wider inverters bring sigma(1/Q) at slow with the codes fixed from 0.017
to 0.0077 at -20 C and 0.0061 at 85 C (20 fixed seeds, AC pole fit of the
loaded resonator, a study script run outside the sign-off configuration). The
diode and cross inverters still carry it, because their conductances are as
large as the main gm and cancel each other. The attempts on that cancellation
are listed below.

=====================================  ==========================================
attempt                                result
=====================================  ==========================================
diode inverters replaced by CM         common-mode overshoot 61%, 50% and 194%;
inverters driven from an rppd and MIM  the averaging capacitors must be far larger
average of the outputs                 than the inverters' gate capacitance
diode and cross at L = 2 um / 1 um     common mode latched at fast, 85 C (0.09 V)
diode and cross at L = 1.5 um or       latched the same way
narrower
diode and cross NMOS 34u/1u, PMOS      sigma(1/Q) 0.0035 (-20 C) and 0.0021
84u/0.5u (55% of the main gm), 3%      (85 C); common-mode steps of 31 to 77 mV
cross excess, 65 rail units            against 4 to 11 mV; not taken
=====================================  ==========================================

In the last attempt the diode group gives 0.0015 and the cross group 0.0014
of sigma(1/Q) at -20 C, the main inverters 0.0002 and the Q units 0.0001
(12 seeds, one group at a time). Its margin is 68 mV at slow, and it would
draw 35% less rail current. It misses the budget by 2.7 times and moves the
common mode by up to 77 mV on the cm_kick step, so the design keeps the
diode and cross inverters at full size.

7.4 Drawn resonator
-------------------

``layout/resonator.py`` draws the whole resonator from the sizes in its
netlist. Each integrator is a stack of finger rows with every net on a
Metal2 strap down to a Metal3 trunk, and the main, diode and cross pairs are
interdigitated ABBA, as are the neg-R pairs of the Q bits. Integrator B is the
mirror of A. The F array is one common-centroid grid of unit cap_cmim with one
switch per unit and a dummy ring, and every block meets on a Metal4 bus with
the ports labelled on Metal4. The script also writes a units view of the
netlist, in which each F bit is a unit subcircuit instanced with m, and LVS
compares the drawing with it. ngspice keeps a unit's switch node as one node
under an instance m, so the units view simulates exactly as the netlist
(f0 240.28, 240.18 and 240.24 MHz at tt on both).

Magic writes every finger and unit as a device, 3,208 in all with 1,909
transistors, which made the ``resonator`` bench take 119 s against 9 s on
the schematic. ``layout/merge.py`` folds parallel fingers into one device and
each bit's units into one instance with m, leaving 111 transistors as in the
schematic, and signoff checks the merged netlist against the units view and
Magic's capacitance. The merged and unmerged extractions gave f0 within 0.13%
at one code.

Spacing the signal straps and trunks, cutting straps at their last strip,
separating the node bus tracks by bias tracks and folding the rows at 18 um
brought the N1P node to 444 fF with 98 fF to N1N, and N2P to 380 fF with
75 fF to N2N (from 691/269 fF and 537/187 fF). ``signoff run
signoff/resonator.toml`` passes the kit's KLayout DRC with no error and LVS,
reports resonator.area_um2 = 111,050 um2, and catches the planted fault (the
plate vias of the last F column left out) in LVS. Its f0 row runs on the
extraction with the loads as schematics, so signoff judges it on the
schematic and it stands in the pending list. The models configuration now
simulates the merged extraction in every bench. A ring-down at tt, 27 C
took 334 s on the extraction against 292 s on the schematic, with Q 51.2
against 52.5.

7.5 Product filter words, further attempts
------------------------------------------

The ideal-loop search was rerun at the in-loop Q of the three corners (37 to
70) for damped settings (fd2 below one) in which v differs from x in more
than 1% of clocks (``python3 -m model.study``, table of active settings with
damped poles). The ranking of the ideal loop did not carry over to the block
terms, so the settings were chosen with the model's block terms at tt, slow
and fast. Every active setting costs SNDR, and activity raises the noise
within 20 MHz of the band. The three settings run on the transistor loop at
slow are listed below with the filter off on the same netlists.

==============  ========  ==========  ===========  ========  ===========
words           notch dB  tone agree  noise agree  wake us   v != x
==============  ========  ==========  ===========  ========  ===========
05Ah, 0DAh      21.88     1.198       6.559        1.206     7.5% (11.2)
073h, 0DAh      20.71     0.642       3.22         1.047     4.7% (7.6)
off             22.99     0.92        1.008        0.925
073h, 0CDh      26.59     1.094       5.71         1.144     1.5% (4.0)
off             21.85     1.052       0.96         1.134
==============  ========  ==========  ===========  ========  ===========

The last column gives the share on the transistors and, in parentheses, in
the model. In each run the model flips x 1.5 to 2.6 times as often as the
transistors. With the filter off the transistor bitstream holds 5 to 8 dB less
noise than the model 20 to 40 MHz above 240 MHz, which the 20 MHz agreement
window does not see, and the filter turns that part of x into flips. Moving
the model's DAC window 200 to 300 ps earlier brings the noise within 1 dB, so
the window's reference to the GCLK mid-rail crossing is the likely cause. The
product words stay F00h and F80h.

After the window was dated from the comparator's sampling instant (section
7.13), 073h and 0DAh were run again on the transistor loop at every corner
(``signoff sim signoff/pacora.toml loop --corner C`` with the words changed in
a copy; at slow the deck of that run, hand-run with minbreak 1e-13, see
section 7.12):

======  ========  ==========  ===========  =======  =====================
corner  notch dB  tone agree  noise agree  wake us  noise in 20 MHz, dBFS
======  ========  ==========  ===========  =======  =====================
tt      20.18     0.403       1.085        0.359    -11.1 (off: -17.1)
slow    19.11     0.589       2.341        0.597    -13.8 (off: -18.3)
fast    25.42     0.101       1.574        1.559    -10.5 (off: -16.7)
======  ========  ==========  ===========  =======  =====================

The model now follows the filter, but the filter raises the noise within
20 MHz of the band by 5 to 6 dB over the filter off (loop bench records of the CI
run of commit e0824c3), and at fast the 96-clock tone estimate stays outside
1 dB of its settled value until 1.56 us, past the wake-up limit. The product
words stay F00h and F80h, and the listed miss stays.

7.6 Run time
------------

The ring benches capped ngspice's step at 20 ps so that the kicked and
unkicked runs shared one grid. At 40 ps both runs still take the same steps,
and at slow, -20 C the ring-down gave Q 63.76 against 64.00 and a tail of
0.0092 against 0.0094, in 81 s against 125 s. Without a cap, ngspice's own
steps lowered f0 by up to 1.8 MHz and Q by up to 14%. The mismatch samples fit
their modes over 30 cycles instead of 60, which gave the same Q within 0.1% as
100 cycles. The power-down bench settles in 0.3 us, so its running-clock
transient was cut from 0.8 to 0.5 us (0.592 uA at fast in 102 s against
0.589 uA in 202 s). The loop bench releases power-down at 0.1 us instead of
0.3 us, because the operating point already holds the power-down state, and
starts its 512-clock record 1 us after release instead of 0.45 us, so that
the record holds only settled clocks whenever the wake-up row is met. At slow
the wake-up is near 1 us, and the shorter settling left the start-up in the
record and the agreement rows at the edge of their limits.

7.7 Design failures
-------------------

Each failure met in this work is listed below with its cause and fix.

================================  ==========================================  ==========================================
failure                           cause                                       fix
================================  ==========================================  ==========================================
rail sources in triode at low     inverters at 3.6 uA/um (L 0.25) and gm_in   NMOS 48u/0.5u, PMOS 120u/0.25u, gm_in on
supply                            at 6 uA/um needed 0.98 V of VGS + VSG       three units at twice the width
growing pole after widening       the L 0.5 NMOS cut the node loss, so a 7%   5% cross excess
                                  cross excess over-cancelled
odd finger count moved Q          the kit sizes source and drain areas        cross inverters keep the main finger
                                  differently for odd and even ng             count and set the excess by width
Q code short of AC Q 80 at fast,  node loss spreads 0.08 in 1/Q over the      Q unit sources at L 4 um
85 C                              corners, as much as the code range
wider gm_in cut full scale        4 times the width on five units raised gm   three units at twice the width
                                  1.67 times (V_FS 75 to 48 mV at slow)
wake-up 1.12 us at slow           gm_in gate bias settling through 52 kohm    26 kohm bias resistors
                                  and its replica
CM inverters rang                 averaging capacitors near the inverters'    not taken (section 7.3)
                                  gate capacitance
long diode and cross latched      common-mode loop gain above one at fast,    not taken (section 7.3)
                                  85 C
F bit node on a bus               a shared switch node per bit carried up to  one switch per unit, LVS against a units
                                  620 fF of wiring, so off bits stayed on     view, units folded after extraction
extraction took 119 s a bench     Magic writes every finger and unit as a     parallel fingers and units merged
                                  device (1,909 transistors)                  (111 transistors)
LVS shorts VSS-N2P, VDD-F4        bank spines crossed the trunks under the    bank shifted until no riser overlaps
                                  bus                                         another net
LU.a in PMOS rows                 32-finger rows put p+ active more than      rows folded at 18 um
                                  20 um from their n-tie
Gat.d, V3.b, TV2.c/d              strips of the 0.15 um finger near the       0.07 um strip spacing, riser clash check
                                  gate, same-net vias 0.2 um apart, small     on one net too, larger pads
                                  TopVia2 pads
20,704 off-grid contacts          contact pitch and mirrored origins off the  every shape and placement on 5 nm
                                  5 nm grid
node pair coupling 269/187 fF     signal trunks, straps and bus tracks side   spacing, straps cut short, tracks
                                  by side                                     interleaved
merge dropped the subckt header   the unit folding skipped every line of the  only capacitor and switch lines skipped
                                  unit                                        
f0 at slow, -20 C, 231 MHz on     about 400 fF of wiring on each node         fixed node capacitors 16 um to 5 um
the extraction
loop refused a crossed corner     no filter clock-to-output figure for it     the figure of the corner of its process
agreement at slow at its limit    the record started 0.45 us after release,   record 1 us after release
                                  inside a wake-up of about 1 us
filter words flipped x in the     the model's window dated from the GCLK      window dated from the comparator's
model more often                  mid-rail crossing                           sampling instant (section 7.13)
wake-up 1.006 us at slow          gm_in's replica charged 2 pF of coupling    0.5 pF coupling capacitors
                                  capacitance from 0 V with about 1.5 uA
noise agreement 3.57 dB at slow   the comparator samples 262 ps after the     window dated from the measured
                                  GCLK crossing that dated the window         sampling instant
shorter ring-down records let a   the tail was taken only where the ring      a ring the record does not see fall
floor pass                        stood above 1%, and ended early             below 1% reads a tail of one
================================  ==========================================  ==========================================

7.8 Attempts on the rows still unmet
------------------------------------

The attempts on each binding row still unmet, after those of section 6.11,
are listed below.

==========  ================================================  ======================================
row         attempt                                           figure
==========  ================================================  ======================================
sndr        wider, longer inverters, lower Q unit L           34.4 dB at slow (model, in-loop Q 61)
ring_yield  wider, longer inverters (in the design)           sigma(1/Q) 0.0077 and 0.0061
ring_yield  smaller diode and cross inverters (section 7.3)   sigma(1/Q) 0.0035 and 0.0021, not taken
sndr        model window from the sampling instant (7.13)     35.4, 34.8, 33.2 dB (tt, slow, fast)
ring_yield  0.5 pF gm_in, 15 ns kick (sections 7.10, 7.12)    37 of 40 and 40 of 40
==========  ================================================  ======================================

7.9 Crossed corners
-------------------

Each block's shortest bench ran once on the drawn resonator at the crossings
that the specification's ranges allow, outside CI, with ``signoff sim
signoff/crossed/crossed.toml BENCHES --corner C --at temp=T`` (``make crossed``
runs the same list), and the loop bench at the first two. Passives are wcs
with ss and bcs with ff except in the last two columns, where they are
crossed. The figures are listed below.

============================  ============  ============  ============  ============  ============
figure                        ss, 1.08 V,   ff, 1.08 V,   ff, 1.32 V,   ss, 1.08 V,   ff, 1.32 V,
                              85 C          85 C          -20 C         -20 C, bcs    85 C, wcs
============================  ============  ============  ============  ============  ============
f0 after trim, MHz (F code)   239.74 (52)   240.16 (178)  239.97 (199)  239.96 (104)  240.21 (101)
ring Q, tail                  58.8, 0.006   48.2, 0.002   51.0, 0.003   66.0, 0.011   44.2, 0.001
power-down current, uA        0.043         0.550         0.009         0.0003        0.583
bias start-up, ns             261           216           158           211           212
common-mode overshoot, %      1.6           1.5           1.4           2.2           1.4
rail-source margin, mV        58            177           408           22.7          453
IB/IA                         2.388         2.381         2.392         2.391         2.390
decision at 10 uV, ps         1031          552           348           1216          374
loop notch, dB                28.8          18.6
loop tone, noise agree, dB    0.69, 3.41    0.23, 1.39
wake-up, us                   0.734         0.537
active power, mW              2.39          3.59
============================  ============  ============  ============  ============  ============

Two figures miss their limits. With bcs resistors at ss, -20 C the bias
current rises by 30% and the rail sources keep 22.7 mV above saturation
against 50 mV, and at ss, 1.08 V, 85 C the loop's noise agreement is 3.41 dB
against 3 dB. The locked corners stay as they are.

The table is from commit 8c5c335. On commit ee62f32 (gm_in with 0.5 pF
coupling, the model's window dated from the comparator's sampling instant)
the loop bench was run again at the first two columns (``signoff sim
signoff/crossed/crossed.toml loop --corner C --at temp=85``): at ss, 1.08 V,
85 C a notch of 24.5 dB, tone and noise agreement of 0.26 and 2.51 dB, a
wake-up of 0.566 us and 2.39 mW; at ff, 1.08 V, 85 C 19.2 dB, 0.20 and
1.69 dB, 0.434 us and 3.59 mW. The noise agreement at ss, 1.08 V, 85 C now
holds, by 0.5 dB, which is inside the scatter of one record (section 7.13).
The other benches were not rerun; the gm_in change moves no operating point.
The rail-source margin at ss with bcs passives stays in the pending list.

7.10 Wake-up at slow
--------------------

On the drawn resonator the loop bench at slow gave a wake-up of 1.006 us
against 1 us (``signoff sim signoff/pacora.toml loop --corner slow``). Its
sliding 96-clock tone estimate reached 6 dB below the settled tone 0.45 us
after release, stayed 5.7 dB below it from 0.55 to 0.70 us, and then climbed
into the 1 dB band at about 1.0 us. With the gm_in gate-bias resistors at
52 kohm the same plateau sat at 12.5 dB below the tone and the wake-up was
1.122 us, and 26 kohm brought it to 0.994 us on the schematic.

A 1.3 us run of the whole loop at slow that saved the bias and gm_in nodes
(hand-run deck of the loop bench, gm_in 1 pF) showed the cause. VBP and VBN
settle 0.1 us after release, and the resonator rails and node common modes
0.15 us after it, but gm_in's replica output TRIP and the gates GP and GN
climb from 0 V in a ramp of about 0.06 V per 100 ns and reach their 0.39 V
only 0.8 us after release. In power-down the rail and the gates sit at 0 V;
after release the main PMOS, with their gates low, take most of the 30 uA
rail current, so the rail stays low and the quarter-size replica charges the
two coupling capacitors with about 1.5 uA.

==========================================  ===============================
gm_in, loop bench at slow                   wake-up
==========================================  ===============================
52 kohm, 1 pF (second circuit's headroom)   1.122 us
26 kohm, 1 pF (first attempt)               1.006 us on the drawn resonator
26 kohm, 0.5 pF (second attempt, taken)     0.609 us
26 kohm, 0.5 pF, replica at half size       no figure: ngspice stopped with
                                            a time step too small at 1.6 us
==========================================  ===============================

Half the coupling capacitance halves the charge the replica must deliver,
and the tone enters the 1 dB band at 0.61 us and stays there. That run and
the half-size replica's ran with the simulator option of section 7.12, with
which the 1 pF circuit gives 0.925 us, so the capacitors gain 0.32 us. The capacitors
are still ten times the gate capacitance, so the input reaches the gates at
0.91 of its amplitude instead of 0.95; full scale at slow rose from 75.8 to
80.6 mV. A larger replica was tried because it would deliver more current,
but it takes a share of the rail current from the main inverters and its run
did not finish; it was not taken.

7.11 Results of the third circuit
---------------------------------

The CI run of commit 8c5c335 on a clean clone (``bash .ci/run``, drawn
resonator's extraction with the other blocks as schematics) gave the trim
below, with every f0 between 239.61 and 240.09 MHz.

======  ===================  ===================  ===========================
corner  F code, -20/27/85 C  Q code, -20/27/85 C  ring Q (trim state)
======  ===================  ===================  ===========================
tt      104 / 112 / 121      11 / 16 / 21         59.1 / 52.3 / 46.9
slow    32 / 42 / 52         4 / 10 / 17          63.9 / 55.9 / 58.8
fast    199 / 205 / 212      16 / 20 / 25         51.0 / 45.4 / 37.3
======  ===================  ===================  ===========================

36 of 40 mismatch samples ring down at slow, -20 C and 40 of 40 at 85 C,
against 25 of 39 and 35 of 40 with the second circuit. The model gives 34.4,
30.9 and 33.0 dB at tt, slow and fast, with an in-loop Q of 51.0, 62.5 and
38.2 and an in-loop f0 of 237.1, 237.0 and 236.8 MHz. The loop bench gives a
notch of 20.2, 24.0 and 25.8 dB, tone agreement of 0.47, 0.90 and 0.77 dB,
noise agreement of 1.18, 1.46 and 2.23 dB, and a wake-up of 0.728, 1.006 and
0.450 us. Active power at tt is 2.75 mW. The four planted faults were caught.
The run took 3234 s of wall time on 8 cores and 246 core-minutes, against 287
for the second circuit, while the loop bench's record grew by 0.35 us a
corner.

7.12 Run time, second pass
--------------------------

Of the 234 core-minutes that the benches of the third circuit's CI run spent
(summed from the spans of their run folders), the three loop runs took 91,
the 80 mismatch ring-downs 73, the nine two-run ring-downs 48, the model
bench 10 and the power-down bench 8. ngspice spends 91% of a ring or loop run
loading the PSP devices, at 3.7 to 3.8 Newton iterations a time point, and a
quarter of the loop's time points were rejected. reltol 2e-3 cut the loop's
time by 10%, while trtol, itl4, abstol, vntol and KLU changed it by less.

chgtol, the floor on the charge error that ngspice allows a capacitor per
step, set most of the loop's steps. Over the first 0.4 us of the whole loop at
tt (0.3 us after release, about 95 clocks of conversion), hand-run from the
loop bench's deck:

=========  ===========  ========  =====  ===================================
chgtol     time points  rejected  CPU    DOUT and DX against the default
=========  ===========  ========  =====  ===================================
1e-14      25,885       6,944     168 s  (the default)
3e-14      17,331       3,943     156 s  the same on every clock
5e-14      14,095       2,686     145 s  the same on every clock
1e-13      11,311       1,946     90 s   the same on every clock
2e-13      9,211        1,320     91 s   part at the 43rd clock
4e-13      7,690        725       82 s   part at the 33rd clock
1e-12      1,864        20        17 s   part at the 33rd clock
=========  ===========  ========  =====  ===================================

(The CPU times were taken with two to seven other runs sharing the machine,
so only the time points compare cleanly.) Both configurations now set chgtol = 1e-13. In a mismatch
sample's ring run at slow, -20 C it moved f0 by 19 kHz and Q from 63.23 to
63.36, because the ring benches' steps are capped at 40 ps anyway; that run
took 29% less time together with the shorter settling below. The full loop
bench with it gave at tt a notch of 19.6 dB, agree_tone 0.47 dB and the DAC
window edges within 3 ps of the CI run, and at slow a notch of 22.0 dB and a
wake-up of 0.925 us against 24.0 dB and 1.006 us.

Two loop runs at slow with chgtol 1e-13 stopped with ngspice's "time step
too small" (1.25e-22 s, no device named): gm_in with a half-size replica at
1.62 us, and the filter words 073h and 0DAh at 2.34 us. The second deck ran
through with chgtol 5e-14 and with chgtol 1e-13 plus minbreak 1e-13 s, the
least spacing that ngspice keeps between two breakpoints. minbreak left the
0.4 us run above unchanged, with the same 11,311 time points and the same
bits, so both configurations set it too.

The ring kick now comes 15 ns after the clocks start instead of 40 ns: the
ring is either the kicked run minus the unkicked one, or the least damped
mode of the kicked run, so the start-up ring need not have died out. On three
mismatch samples at slow, -20 C, 15 ns and 40 ns gave Q of 63.22 and 63.23,
29.95 and 29.91, and 427 and 406; the last is a sample whose ring hardly
decays, where the 30-cycle fit is least certain and which fails the tail
either way near Q 430. Fitting 20 cycles instead of 30 moved such samples by
up to 7% (Q 406 to 434), so the mismatch samples keep 30 cycles. Cutting the
ring-down records from 1.25 to 1.0 times the cycles that the trimmed Q needs
first let a decay onto a 10% floor read a tail of 0.31, under the 0.5 limit,
because the tail was taken only while the ring stood above 1% and the record
ended before the floor showed. A ring that the record does not see fall below
1% of its cycle-5 envelope now reads a tail of one, a unit test holds a ring
longer than its record to that, and the records hold 1.0 times those cycles
plus five: 110 to 136 cycles instead of 130 to 161, with the ring-down Q of
every corner point below the trimmed AC Q it is sized from. At slow, -20 C the
ring-down gave the same Q (61.72) and tail (0.0081) in 121 cycles as in 143.
The AC trim takes 100 points a decade instead of 400, which gives f0 within
0.3 kHz and Q within 0.06% on the nine trims of the ring-down bench, and no
longer asks for an operating point before each AC run, which computes its own
(a two-code run took 1.7 s against 2.4 s, with the same f0 and Q). The mismatch
samples of one corner and temperature share one nominal trim: the first
sample to take a lock trims in a folder named by a digest of the nominal
header, netlist and fixture, and the others read its codes. The power-down bench's clock-stopped run, which holds its
operating point, runs 0.1 us instead of 0.5 us, and its running-clock run
0.2 us instead of 0.5 us: at fast the VDDA current averaged over 0.05-0.1,
0.1-0.2, 0.2-0.3 and 0.3-0.5 us agreed within 0.0001% (0.58321 uA).

The CI run of commit 848a210 on a clean clone took 1703 s of wall time on 8
cores and 143 core-minutes, against 246 for the third circuit's run. Summed
from the spans of their run folders in the CI run of commit e0824c3, which had
the same loop and ring benches, the loop runs took 41 core-minutes, the
mismatch ring-downs 55, the nine ring-downs 45, the model bench 7 and the
power-down bench 4; the shared trim, the shorter ring-down records, the single
operating point of the AC trim and the 0.2 us power-down run came after it.
A second clean-clone run, of commit ee62f32, gave the same figures in 2011 s
and 151 core-minutes while two loop runs of the crossed corners shared the
machine, and a third, of commit 7550cff, the same figures in 1923 s and 162
core-minutes with the machine to itself. The CPU time of the same work thus
varies by 13% from run to run on this machine, and 143 core-minutes does not
hold the 150 budget with margin; the row stays in the pending list.

7.13 Sampling instant of the comparator
---------------------------------------

The model dated the DAC window from GCLK's mid-rail crossing, as if the
comparator sampled there. A StrongARM samples in effect later, while its
input pair integrates after the clock edge. The model bench now measures that
instant at each corner (``comparator_aperture`` run inside ``blocks.measure``):
a 10 mV differential input steps to -10 mV 25 ps later in each of 41 clocks
and comes back during the reset phase, and the instant lies halfway between
the last step that gave the negative bit and the first that gave the positive
one. The bits change once, cleanly, at each corner. The window is then dated
from that instant.

======  ================  ==============================  ===========================
corner  sampling instant  window start (from GCLK / now)  agreement tone / noise, dB
======  ================  ==============================  ===========================
tt      118 ps            1860 / 1742 ps                  0.43 / 0.95 to 0.28 / 1.40
slow    262 ps            2092 / 1830 ps                  0.85 / 3.57 to 0.30 / 0.22
fast    69 ps             1752 / 1682 ps                  0.58 / 1.37 to 0.43 / 1.39
======  ================  ==============================  ===========================

The agreement columns are the same transistor records, the loop bench's
``dout.txt`` of the clean-clone CI run of commit e0824c3, against the model
with block terms rerun by hand at each corner (``blocks.measure``), before and
after the change. At slow the model had given 3.6 dB more noise within 20 MHz
of the band than the transistors (-14.7 against -18.3 dBFS), and 0.22 dB after
it.

The transistor side of the noise agreement is one 512-clock record, and its
noise within 20 MHz of the band moved by 2 to 3 dB between runs that differ
only in the simulator's step control or in a detail away from the loop: at
slow -16.86, -18.92 and -18.26 dBFS (third circuit's CI run, the same circuit
with chgtol 1e-13, and with the 0.5 pF gm_in capacitors), at tt -19.14 and
-16.13 dBFS (the first two). The model side is the mean of 16 runs. A margin of
2 to 3 dB under the 3 dB limit is therefore what the row can be trusted to
hold; the 2048-clock record of the agreement work is what will tell a smaller
error apart.

7.14 Results of this circuit
----------------------------

The CI run of commit 848a210 on a clean clone (``bash .ci/run``, drawn
resonator's extraction with the other blocks as schematics) gave the trim
below, with every f0 between 239.62 and 240.09 MHz.

======  ===================  ===================  ===========================
corner  F code, -20/27/85 C  Q code, -20/27/85 C  ring Q (trim state)
======  ===================  ===================  ===========================
tt      104 / 112 / 121      11 / 16 / 21         57.2 / 51.2 / 45.7
slow    32 / 42 / 52         4 / 11 / 17          61.7 / 65.0 / 57.0
fast    199 / 205 / 212      16 / 20 / 26         49.5 / 41.5 / 43.4
======  ===================  ===================  ===========================

37 of 40 mismatch samples ring down at slow, -20 C and 40 of 40 at 85 C. The
model gives 35.4, 34.8 and 33.2 dB at tt, slow and fast with the filter on
(34.1, 33.5 and 31.3 dB with it off), with an in-loop Q of 50.3, 60.0 and 42.7
and an in-loop f0 of 237.1, 237.0 and 236.8 MHz. The loop bench gives a notch
of 27.9, 27.1 and 24.0 dB, tone agreement of 0.28, 0.30 and 0.43 dB, noise
agreement of 1.40, 0.22 and 1.39 dB, and a wake-up of 0.462, 0.609 and
0.384 us. Active power at tt is 2.75 mW. The four planted faults were caught.
