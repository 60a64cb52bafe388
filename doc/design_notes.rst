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
(``signoff sim signoff/pacora.toml operating_points --corner slow``, schematic).

========================  ======  ======  ======  ========  ======
device                    ID uA   VGS V   VDS V   VDSAT V   VTH V
========================  ======  ======  ======  ========  ======
integrator A rail source   522.0   0.506   0.104     0.122   0.432
integrator A main NMOS      84.3   0.466   0.466     0.114   0.417
integrator A main PMOS      85.0   0.509   0.510     0.118   0.453
integrator A diode NMOS     84.2   0.466   0.466     0.114   0.417
integrator A diode PMOS     85.1   0.510   0.510     0.118   0.453
integrator A cross NMOS     92.4   0.466   0.466     0.114   0.416
integrator A cross PMOS     90.9   0.510   0.510     0.118   0.452
integrator B rail source   522.0   0.506   0.104     0.122   0.432
integrator B main NMOS      84.2   0.466   0.466     0.114   0.417
integrator B main PMOS      85.1   0.510   0.510     0.118   0.453
gm_in rail source           23.3   0.506   0.070     0.122   0.432
gm_in NMOS                  14.0   0.474   0.466     0.140   0.361
gm_in PMOS                  10.3   0.536   0.543     0.136   0.431
========================  ======  ======  ======  ========  ======

The inverters need the sum of an NMOS and a PMOS gate voltage near threshold,
0.97 V at this corner, so the rail sources are left with about 0.1 V and run
in triode. The bias current then no longer sets gm, and the cell current falls
from its design value. The resonator still trims to 240 MHz here because the F
range is wide, but the plan's rule (every source 50 mV inside compliance) is
not met. It is kept as a goal of the configuration and stands in the pending
list.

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
