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

The macro is first cut. Every figure in this datasheet comes from the
schematic with estimated wire loads, or from the loop model where marked; no
block is drawn yet.

2. Pins
=======

The pins of the top cell ``pacora`` are listed below.

=============  =========  ====================================================
pin            direction  function
=============  =========  ====================================================
VDDA, VSSA     supply     analog supply, 1.08 to 1.32 V
VDDD, VSSD     supply     logic supply for the clock gate, mux, flop and filter
CLK            input      320 MHz clock
PD             input      power-down, high turns every analog block off
INP, INN       input      IF input, AC-coupled on chip, 100 ohm source a side
F[7:0]         input      resonator frequency code, binary capacitance
Q[4:0]         input      resonator Q code, binary negative conductance
FN2[11:0]      input      filter numerator word, two's complement, 8 fractional bits
FD2[11:0]      input      filter denominator word, same format
DOUT           output     bitstream v(n), changes after the falling CLK edge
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

The clock gate sits on VDDD and stops the gated clock in power-down, so nothing
on VDDA toggles then. The DAC delays the gated clock by about 460 ps at tt and
passes the delayed clock (CLKD) to the comparator. The comparator decides on
the rising edge of CLKD, the filter captures x on the falling clock edge and
launches s+ and s- on the rising edge, and the kit flop captures the mux output
on the falling edge. The DAC drives IA and IB while CLKD is low and dumps them
while it is high, so both pulse edges are edges of CLKD and the pulse closes on
the comparator's sampling edge.

3.3 Codes and trim
------------------

F and Q are static. The trim search sets F for a small-signal resonance at
240 MHz on the resonator loaded as in the loop (gm_in biased on its source, the
DAC powered, the comparator and its mux load), then sets Q to the code nearest
an AC Q of 80 that keeps the resonance damped. The same search serves every
bench that needs codes. FN2 and FD2 are F00h (-1.0) and F80h (-0.5).

4. Blocks
=========

The blocks and their budgets at tt are listed below. Each block is one file
under ``netlist/``.

==========  ======================================================  ==========
block       design                                                  current
==========  ======================================================  ==========
bias        constant-gm on rppd, start-up, power-down               40 uA
gm_in       Nauta transconductor on a 50 uA rail, AC-coupled        50 uA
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

The figures are taken from the CI run (``signoff run signoff/pacora.toml`` on a
clean clone), schematic with estimated wire loads unless marked model.

=======================  ===============  ===================  ===================  ===================
figure                   limit            tt                   slow                 fast
=======================  ===============  ===================  ===================  ===================
f0, MHz (-20/27/85 C)    235.2 to 244.8   239.8/239.9/240.2    240.3/239.9/239.7    240.2/239.8/240.6
ring-down Q              at least 30      146/138/130          298/191/155          122/111/114
ring-down tail           at most 0.5      0.12/0.12/0.10       0.33/0.19/0.14       0.10/0.06/0.08
ring yield, 40 samples   at least 0.95    not run              0.475/-/0.625        not run
SNDR, dB (model)         at least 46      33.7                 35.4                 33.9
wake-up, us              at most 1        0.94                 not settled          0.88
power-down current, uA   at most 2        0.009                0.0003               0.55
active power, mW         at most 4.5      2.51                 1.27                 4.52
notch, dB                at least 15      19.6                 -2.5                 23.9
tone against model, dB   at most 1        0.20                 5.8                  0.25
noise against model, dB  at most 3        0.12                 13.3                 1.18
bias start-up, ns        at most 500      105                  127                  98
common-mode overshoot    at most 30%      1.1%                 1.5%                 1.2%
=======================  ===============  ===================  ===================  ===================

6. Known limits of this cut
===========================

The running loop rings below the trimmed f0 and at lower Q than the trim
reads, because the DAC's full-scale steps move the Nauta inverters out of their
linear range. The model, which takes f0 and Q from a ring-down with the DAC and
comparator clocked, therefore reads a low SNDR. At ss, 1.08 V, -20 C the rail
sources run in triode. The resonator layout, the filter's routed layout and
the power-down sequencer are not built yet. The pending list of the sign-off
configuration holds each of these with its reason.
