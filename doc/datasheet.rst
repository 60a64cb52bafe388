=================
Pacora datasheet
=================

1. Description
==============

Pacora is a power-gated continuous-time bandpass delta-sigma IF digitiser on
IHP SG13G2, built from sg13_lv MOS at 1.2 V. It sub-samples a 240 MHz IF with a
320 MHz clock, so the input sits at three quarters of the clock and appears at
80 MHz in the one-bit output. A Gm-C resonator of two Nauta integrators on
current-fed rails gives the loop its noise-shaping zeros, and a look-ahead
digital filter (1 + fn2 z^-2)/(1 + fd2 z^-2) sits inside the loop. The filter
computes its next output bit for both comparator decisions before the clock
edge, and a kit mux2 picks one, so the loop pays one mux delay between the
comparator and the DAC.

The macro is in its third cut. The resonator is drawn, and every figure in
this datasheet comes from its merged extraction with the other blocks as
schematics with estimated wire loads, or from the loop model where marked.

2. Pins
=======

The pins of the top cell ``pacora`` are listed below.

=============  =========  ====================================================
pin            direction  function
=============  =========  ====================================================
VDDA, VSSA     supply     analog supply, 1.08 to 1.32 V
VDDD, VSSD     supply     logic supply for the clock gate, mux, flop and filter,
                          at the same voltage as VDDA (PD turns off PMOS devices
                          on VDDA, so a lower VDDD raises the power-down current)
CLK            input      320 MHz clock
PD             input      power-down, high turns every analog block off
INP, INN       input      IF input, AC-coupled on chip, 100 ohm source a side
F[7:0]         input      resonator frequency code, binary capacitance
Q[4:0]         input      resonator Q code, binary negative conductance
FN2[11:0]      input      filter numerator word, two's complement, 8 fractional bits
FD2[11:0]      input      filter denominator word, same format
DOUT           output     bitstream v(n), changes after the rising CLK edge
DX             output     comparator bit x(n), for test and model comparison
=============  =========  ====================================================

3. Operation
============

3.1 Bit conventions
-------------------

The conventions below hold in the RTL, the model and the transistors.

==========  ===============================================  ===============
signal      1 means                                          source
==========  ===============================================  ===============
x, DX       V(N2P) above V(N2N)                              SR latch
s+          +1 + c(n) >= 0                                   filter
s-          -1 + c(n) >= 0                                   filter
v, DOUT     DAC draws IA out of N1P and pushes IB into N2P   flop after mux
==========  ===============================================  ===============

With FN2 = FD2 = 0 the filter is off and v = x in every clock. A bitstream tone
of amplitude 1, with bits taken as ±1, is 0 dBFS. Full scale in volts (V_FS)
is measured at each corner by the model bench, and every bench sets its
-6 dBFS tone from it.

3.2 Clocking
------------

The clock gate sits on VDDD and stops the gated clock (GCLK) in power-down, so
nothing on VDDA toggles then. The comparator samples N2 on the rising edge of
GCLK and decides while GCLK is high, and its reset at the falling edge freezes
x(n) in the SR latch. The filter captures x and launches s+ and s- on the
rising edge, and the kit mux2 picks one of them with x. The DAC's window gates
open about 0.45 ns after GCLK falls (0.44 ns at slow), which covers the mux and
the gate, and close as GCLK rises, so both pulse edges are clock edges and a
late decision gives a wrong bit, never a late pulse. A kit flop retimes v on
the rising edge for DOUT, outside the loop.

3.3 Codes and trim
------------------

F and Q are static. They hold f0 and Q only at the supply and temperature at
which they were set, and must be set again whenever VDDA or the temperature
moves. f0 moves 0.8 MHz (tt) to 1.5 MHz (slow) per 10 mV of VDDA, and codes
trimmed warm and held while the die cools can leave the resonator undamped.
The trim search sets F for a small-signal resonance at
240 MHz on the resonator loaded as in the loop (gm_in biased on its source, the
DAC powered, the comparator and its mux load), then sets Q to the code nearest
an AC Q of 80 that keeps the resonance damped. The same search serves every
bench that needs codes. FN2 and FD2 are F00h (-1.0) and F80h (-0.5). With
these words the filter state stays below one, so v = x in exact arithmetic and
v departs from x only through the word's rounding.

4. Blocks
=========

The blocks and their budgets at tt are listed below. Each block is one file
under ``netlist/``.

==========  ======================================================  ==========
block       design                                                  current
==========  ======================================================  ==========
bias        constant-gm on rppd, output drivers, start-up, PD       120 uA
gm_in       Nauta transconductor on a 30 uA rail, AC-coupled        30 uA
resonator   two Nauta integrators on 1 mA rails, 8-bit F, 5-bit Q   2 mA
comparator  PMOS-input StrongARM and NAND SR latch                  dynamic
dac         return-to-zero push-pull cells, IA 20 uA and IB 48 uA   140 uA
==========  ======================================================  ==========

The bias and comparator are described in their own chapter, the filter logic
in the logic chapter, and the loop model in the loop model chapter.

5. Characteristics
==================

The figures below are from the sign-off run named in each row. The typical
corner is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C.

The figures are taken from the CI run of commit 848a210 (``bash .ci/run`` on a
clean clone), on the drawn resonator's extraction with the other blocks as
schematics, unless marked model.

=======================  ==============  =================  =================  =================
figure                   limit           tt                 slow               fast
=======================  ==============  =================  =================  =================
f0, MHz (-20/27/85 C)    235.2 to 244.8  240.0/240.0/239.7  239.6/239.8/239.7  240.0/240.1/239.9
ring-down Q              at least 30     57.2/51.2/45.7     61.7/65.0/57.0     49.5/41.5/43.4
ring-down tail           at most 0.5     0.006/0.003/0.002  0.008/0.010/0.005  0.002/0.001/0.001
ring yield, 40 samples   at least 0.95   not run            0.925/-/1.00       not run
SNDR, dB (model)         at least 46     35.4               34.8               33.2
wake-up, us              at most 1       0.462              0.609              0.384
power-down current, uA   at most 2       0.009              0.0003             0.583
active power, mW         at most 4.5     2.75               1.47               4.88
notch, dB                at least 15     27.9               27.1               24.0
tone against model, dB   at most 1       0.28               0.30               0.43
noise against model, dB  at most 3       1.40               0.22               1.39
bias start-up, ns        at most 500     201                223                196
common-mode overshoot    at most 30%     1.4%               1.3%               1.5%
=======================  ==============  =================  =================  =================

6. Resonator layout
===================

The resonator is drawn by ``layout/resonator.py`` from the sizes in its
netlist, with the integrators mirrored, the inverter pairs interdigitated and
the F capacitors in one common-centroid grid with dummies. It passes the kit's
KLayout DRC and LVS in ``signoff run signoff/resonator.toml`` and covers
111,050 um2.

.. image:: resonator.png
   :width: 60%

7. Known limits of this cut
===========================

The resonator's diode and cross inverters set sigma(1/Q) at 0.0077 at slow,
against 0.0013, so the mismatch yield row is not met (37 of 40 samples ring
down at -20 C) and the trim keeps an AC Q of 80. The in-loop Q is then 43 to
60, and the loop model reads 33.2 to 35.4 dB against 46 dB. The filter words keep
v = x in exact arithmetic: the active words tried raise the noise within
20 MHz of the band by 5 to 6 dB and, at fast, hold the wake-up past 1 us. The
filter's routed layout as a bench and the power-down sequencer are not built
yet. The pending list of the sign-off configuration holds each of these with
its reason.
