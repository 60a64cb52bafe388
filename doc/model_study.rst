Loop model and ideal-loop study
===============================

1. Loop equations
-----------------

The loop model is the resonator's node equations, driven by the input and DAC currents and
discretised exactly over one clock. With V1 and V2 the differential voltages of N1 and N2, and
G1 and G2 the net node conductances (losses less the neg-R units):

.. math::

   C \dot V_1 = -G_m V_2 - G_1 V_1 + i_1, \qquad C \dot V_2 = G_m V_1 - G_2 V_2 + i_2

so that :math:`\omega_0^2 = (G_m^2 + G_1 G_2)/C^2` and :math:`\omega_0/Q = (G_1 + G_2)/C`.
The comparator reads N2. N1 takes the input current gm_in·vin and the DAC current IA, and N2
takes IB. V2 then follows the resonator of the Pacora architecture, section 8,

.. math::

   H_f(s) = \frac{a \omega_0 s + b \omega_0^2}{s^2 + (\omega_0/Q) s + \omega_0^2}, \qquad
   a \omega_0 V_u = \frac{I_B}{C}, \qquad b \omega_0^2 V_u = \frac{G_m I_A + G_1 I_B}{C^2}

where Vu is the N2 voltage that the linear model counts as one unit at the comparator. A one-bit
comparator ignores scale, so a and b fix only the ratio of IA to IB. Reading N2 keeps the
comparator's kickback one integrator away from gm_in and the input pins.

The DAC drives v(n) from nTs + t_on for a width t_w, with t_on = t_w = Ts/2 as planned. Over one
clock the state moves as s(n+1) = Φ s(n) − Γ0 v(n) − Γ1 v(n−1), where Φ = exp(A·Ts), Γ0 is the
part of the window before the next sample and Γ1 the part after it. a and b are solved from two
linear equations that clear the z^-1 and z^-2 terms of the NTF denominator, which leaves the NTF
equal to the resonator's own poles. When the window ends by the next sample, Γ1 is zero and the
solution is exact (Pacora plan review, DR3).

The coefficients for the half-period window are listed below, with the DAC ratio for equal
losses on the two nodes, the in-band gain :math:`|1 - \mathrm{NTF}|` at 240 MHz, and the z^-3
term left by a window that starts and ends 60 ps late.

===  =======  =======  ======  ===============  ========================
Q    a        b        IB/IA   in-band gain dB  z^-3 residue, 60 ps late
===  =======  =======  ======  ===============  ========================
30   -0.4699  +0.1908  -2.365  -1.36            0.0363
40   -0.4772  +0.1949  -2.375  -1.02            0.0384
50   -0.4817  +0.1973  -2.382  -0.82            0.0397
80   -0.4884  +0.2010  -2.394  -0.51            0.0417
120  -0.4923  +0.2030  -2.400  -0.34            0.0428
160  -0.4942  +0.2041  -2.404  -0.26            0.0434
inf  -0.5000  +0.2071  -2.414  0.00             0.0453
===  =======  =======  ======  ===============  ========================

The unit tests hold the known answers below.

====================================  =================================================  ==========
case                                  known answer                                       tolerance
====================================  =================================================  ==========
NTF, Q = 40, no filter                1 + 6.94e-4 z^-1 + r^2 z^-2, r = exp(-3π/160)      1e-12
NTF, infinite Q, no filter            1 + z^-2                                           1e-12
a and b, infinite Q, half period      a = -1/2, b = (√2 - 1)/2                            1e-12
solved NTF, Q = 30 to inf             target coefficient by coefficient, three windows   1e-12
window content at 240 MHz             0.392 half period, 0.300 full period               1e-4
-20 dBFS input at V_FS/10, inf Q      bitstream tone -20 dBFS                            0.2 dB
====================================  =================================================  ==========

The z^-1 term at Q = 40 is −2 cos(β·3π/2)·r with β = √(1 − 1/4Q²) just below 1. It is close to
3πr/8Q², small but not zero, and the test holds it to 1e-6 besides the 1e-12 match of the loop
to its target.

2. Feedback polarity
--------------------

x = 1 when V(N2P) > V(N2N). For v = 1 the DAC must draw IA out of N1 (out of N1P, into N1N) and
push IB into N2 (into N2P, out of N2N), with :math:`|I_B| = 2.414 |I_A|` at infinite Q
(1 + √2) and 2.394 at Q = 80. Reversing IB, or both cells, puts NTF poles at radius 1.27 to 1.41 and the loop is
unstable. Reversing IA alone leaves a stable loop with poles at radius 0.53, which in a model run
at Q = 80 lost 6 dB of SNDR and 9 dB of notch_db. The DAC testbench must therefore check the IA
polarity on its own.

3. Full scale
-------------

V_FS is the input amplitude whose current into N1 matches the feedback at 240 MHz of a 0 dBFS
bitstream (Pacora plan review, DR4):

.. math::

   V_{FS} = |P(\omega_0)| \, \frac{|G_m I_A + (G_1 + j \omega_0 C) I_B|}{g_{m,in} G_m}, \qquad
   P(\omega) = \frac{e^{-j \omega t_{on}} - e^{-j \omega (t_{on} + t_w)}}{j \omega T_s}

:math:`|P(\omega_0)|` is 0.392 for the half-period window, so for a lossless resonator
(Gm = ω0C, G1 = 0) V_FS = 0.392·√(IA² + IB²)/gm_in. `full_scale_volts` evaluates the same ratio from the state
matrices for either node and any window.

With finite Q the loop gain at 240 MHz is finite, and the bitstream tone sits below the input
level. At −6 dBFS it follows the in-band gain :math:`|1 - \mathrm{NTF}| = e^{-3\pi/2Q}`. At
lower levels the comparator's effective gain falls and the tone drops further, as the table
below shows. A comparison of the transistors with the model must therefore use the same input level in both.

===  ===============  ==================  ===================
Q    in-band gain dB  tone at -6 dBFS in  tone at -20 dBFS in
===  ===============  ==================  ===================
40   -1.02            -6.94               -23.14
80   -0.51            -6.47               -20.78
160  -0.26            -6.25               -20.39
inf  0.00             -6.03               -20.14
===  ===============  ==================  ===================

4. Time-domain model
--------------------

`model.loop.simulate` runs the loop one clock at a time (numba). Every term defaults to the
ideal loop. The terms and the way each enters are listed below.

=====================  ============================  ========================================================
term                   parameter                     model
=====================  ============================  ========================================================
input                  amplitude, frequency, phase   sine appended to the state as an oscillator, exact for any Q
comparator offset      offset (V)                    added to the N2 voltage
comparator hysteresis  hysteresis (V)                threshold moves by half of it toward the last decision
DAC gain               ia_error, ib_error            IA and IB scaled
DAC polarity           ia_polarity, ib_polarity      v = +1 cell × (1 + e/2), v = -1 cell × (1 - e/2)
DAC edge jitter        jitter (s rms)                each edge moves on its own, charge I·dt at the edge
input noise            input_noise (V/√Hz)           white gm_in·vn into N1, exact covariance per clock
look-ahead filter      Filter(fn2, fd2, width)       floating point, 12-bit reference, or other words
=====================  ============================  ========================================================

ngspice has no periodic noise analysis, so the input noise density is an estimate from .noise
and is labelled so wherever it is used. A 12-bit word with 8 fractional bits runs the bit-exact
reference `model.filter.filter_step`, and other word formats run the same arithmetic with their
own width. Each record returns DOUT, DX, the N2 voltage at every sample, the largest
:math:`|c|` and :math:`|y|` before saturation and the number of clocks that saturated. A test
integrates the node equations with an ODE solver and matches the sampled N2 voltage to 1e-7 of
its swing.

5. Bitstream figures
--------------------

The IF at 240 MHz appears mirrored at 80 MHz in the bitstream, and every figure is quoted on the
input side. The spectrum uses a 4-term Blackman-Harris window, and a tone of amplitude 1 is
0 dBFS. The figures are defined below.

==============  ====================================================================================
function        definition
==============  ====================================================================================
`tone`          main lobe (±4 bins) at the strongest bin within ±1 MHz, or at a given frequency
`sndr_db`       tone over the rest of 239 to 241 MHz, the tone's bins refilled at the band's density
`noise_dbfs`    power within ±20 MHz of 240 MHz, tone removed and refilled, in dBFS
`notch_db`      mean density over the Nyquist band over the mean density within ±5 MHz, in dB
==============  ====================================================================================

`notch_db` leaves the tone's bins out of both means and the DC lobe out of the Nyquist one, and is
positive when the noise near 240 MHz lies below the average. A record that is not one-dimensional,
holds fewer than 64 clocks, holds levels other than 0/1 or ±1, or asks for a band outside the
Nyquist band or too narrow for its resolution raises an error. A 512-clock record cannot give
SNDR in 2 MHz, because its bins are 625 kHz wide.

6. Ideal-loop study
-------------------

The study answers whether the look-ahead filter restores the shaping lost to finite Q (Pacora
architecture, section 11, risk 1, and Pacora plan review, DR9 and DR10). The tables are made by::

   python3 -m model.study

which takes about 2 minutes of one core. Every run is an ideal loop with the half-period window
and the input at 0.5·V_FS (−6 dBFS). Each figure is taken over eight coherent tones between
239.1 and 240.9 MHz, each 2^16 clocks long after 1024 settling clocks, with the Blackman-Harris
window. The mean and the worst of the eight are listed. The loop holds no random term, so the
runs are deterministic (seed 1). The search covers fn2 from −1.5 to 1.5 and fd2 from −0.5 to 1.3
in steps of 0.1, in 12-bit words with 8 fractional bits. It ranks each setting by the worst of
four other tones on 2^15 clocks and reruns the five best on the eight tones. fn2 = fd2 is left
out, because c then stays at zero and the filter is off. The rows with fd2 = 1.09 take fd2 and
fn2 = +0.95 from the reference design for Q = 50 (Study of Q Factor and Loop Delay Effects in a
Continuous-Time Bandpass ΔΣ AD Modulator, section 4), and fn2 = −0.98 as in the logic testbench.

The results for the filter off and on are listed below, on DOUT and on DX.

===  =================  =====  =====  =========  ==========  =======  =========  =========  =========  =========
Q    filter             fn2    fd2    DOUT mean  DOUT worst  DX mean  tone dBFS  max abs c  max abs y  saturated
===  =================  =====  =====  =========  ==========  =======  =========  =========  =========  =========
40   off                +0.00  +0.00  40.7       32.9        40.7     -6.94      0.00       1.00       0
40   best found         +1.20  +0.60  40.7       32.9        40.7     -6.94      1.20       2.20       0
40   best with fd2 = 1  +0.40  +1.00  39.7       31.8        18.5     -5.91      1.80       2.20       0
40   fd2 = 1.09         +0.95  +1.09  no tone    no tone     no tone  no tone    8.58       7.00       66036
40   fd2 = 1.09         -0.98  +1.09  31.4       23.7        3.0      -6.39      9.70       9.00       8394
50   off                +0.00  +0.00  42.4       36.7        42.4     -6.76      0.00       1.00       0
50   best found         +1.10  +0.80  42.4       36.7        42.4     -6.76      0.98       1.98       0
50   best with fd2 = 1  +0.50  +1.00  40.3       33.9        16.7     -5.92      2.00       2.50       0
50   fd2 = 1.09         +0.95  +1.09  no tone    no tone     no tone  no tone    8.58       7.00       65802
50   fd2 = 1.09         -0.98  +1.09  29.0       23.8        6.8      -6.36      9.70       9.00       9471
80   off                +0.00  +0.00  46.4       41.6        46.4     -6.47      0.00       1.00       0
80   best found         -1.00  -0.50  46.5       42.5        30.9     -6.47      1.00       2.00       0
80   best with fd2 = 1  +0.50  +1.00  43.5       40.3        17.1     -5.95      2.00       2.50       0
80   fd2 = 1.09         +0.95  +1.09  no tone    no tone     no tone  no tone    8.58       7.00       66137
80   fd2 = 1.09         -0.98  +1.09  31.4       24.1        12.4     -6.41      9.70       9.00       12542
inf  off                +0.00  +0.00  51.1       47.0        51.1     -6.03      0.00       1.00       0
inf  best found         -1.00  -0.50  50.9       47.3        34.4     -6.03      1.00       2.00       0
inf  best with fd2 = 1  +0.60  +1.00  51.0       46.7        21.1     -6.01      1.99       2.59       0
inf  fd2 = 1.09         +0.95  +1.09  no tone    no tone     no tone  no tone    8.58       8.77       66302
inf  fd2 = 1.09         -0.98  +1.09  35.1       30.4        14.2     -5.94      9.70       9.00       21884
===  =================  =====  =====  =========  ==========  =======  =========  =========  =========  =========

The filter does not help at any Q. The best setting found is within 1 dB of the filter off,
which is less than the spread between tones, and at Q = 40 and 50 it keeps v equal to x in every
clock. A filter with fd2 = 1, whose own poles are the added NTF zeros, lowers DOUT SNDR by up to
3 dB and removes the tone from DX. With fd2 = 1.09 the state runs to the word's rails. The loop
then loses the input altogether (fn2 = +0.95) or falls to 29 to 35 dB (fn2 = −0.98). The reason
is structural. The comparator's own error e1 reaches DOUT as e1·Hdf/(1 + Hdf·L) and the input as
Hin·Hdf/(1 + Hdf·L), so their ratio Hin/e1 does not depend on the filter. Only the resonator's
gain at 240 MHz, that is Q, lowers the in-band error, and the filter adds its own requantisation
error.

Without the filter, SNDR depends on Q as follows.

===  =========  ==========  =========
Q    DOUT mean  DOUT worst  tone dBFS
===  =========  ==========  =========
40   40.7       32.9        -6.94
50   42.4       36.7        -6.76
80   46.4       41.6        -6.47
100  48.0       44.3        -6.39
120  48.4       45.1        -6.32
160  51.3       48.0        -6.25
200  52.0       47.8        -6.19
inf  51.1       47.0        -6.03
===  =========  ==========  =========

The loop is a one-bit second-order bandpass loop, so its in-band error is tonal, and the worst
of the eight tones lies 3 to 8 dB below their mean. The specification's 46 dB is reached on the
worst tone from Q = 160, and on the mean from Q = 80. The worst tone stays within 1 to 2 dB of the
limit at any Q above 160, so the block terms must stay well below the ideal loop's error.

The word format changes little for the best settings, as listed below. The 10-bit word (range
±2) saturates at Q = 80.

==  =====  =====  =====  =========  ==========  =========
Q   fn2    fd2    word   DOUT mean  DOUT worst  saturated
==  =====  =====  =====  =========  ==========  =========
50  +1.10  +0.80  10/8   42.4       36.7        0
50  +1.10  +0.80  12/8   42.4       36.7        0
50  +1.10  +0.80  14/8   42.4       36.7        0
50  +1.10  +0.80  14/10  42.4       36.7        0
50  +1.10  +0.80  float  42.4       36.7        0
80  -1.00  -0.50  10/8   46.5       42.5        623
80  -1.00  -0.50  12/8   46.5       42.5        0
80  -1.00  -0.50  14/8   46.5       42.5        0
80  -1.00  -0.50  14/10  45.6       41.5        0
80  -1.00  -0.50  float  46.1       41.6        0
==  =====  =====  =====  =========  ==========  =========

The largest filter state without saturation, at the lowest Q values, is listed below. The
settings with fd2 of 1 or less keep :math:`|y|` below 2.6, while fd2 = 1.09 diverges.

==  ==========  =====  =====  =========  =========
Q   filter      fn2    fd2    max abs c  max abs y
==  ==========  =====  =====  =========  =========
30  best found  +1.20  +0.60  1.18       2.18
30  fd2 = 1.09  +0.95  +1.09  diverges   diverges
30  fd2 = 1.09  -0.98  +1.09  20.65      19.65
40  best found  +1.20  +0.60  1.20       2.20
40  fd2 = 1.09  +0.95  +1.09  diverges   diverges
40  fd2 = 1.09  -0.98  +1.09  diverges   diverges
50  best found  +1.10  +0.80  0.97       1.97
50  fd2 = 1.09  +0.95  +1.09  diverges   diverges
50  fd2 = 1.09  -0.98  +1.09  diverges   diverges
==  ==========  =====  =====  =========  =========

7. Chosen settings
------------------

The settings chosen from the study are listed below.

===============  =======================  ==========================================================
item             value                    reason
===============  =======================  ==========================================================
FN2, FD2         000h, 000h (off)         no active setting beats the filter off
filter word      12 bits, 8 fractional    no listed setting with fd2 <= 1 saturates, 10 bits do
resonator Q      160                      worst of eight tones 48.0 dB in the ideal loop, against
                                          41.6 dB worst and 46.4 dB mean at the planned 80
===============  =======================  ==========================================================

The filter, as specified, does not reach 46 dB where the loop without it does not, and does not
raise SNDR at any Q. The specification's SNDR row asks for the filter on. These findings leave Q
as the only means to meet it, and the filter contributes nothing to the figure.

8. Notes
--------

A DAC window that ends after the next comparator sample leaves a z^-3 term that a and b cannot
cancel (0.04 for 60 ps at every Q). In a model run at Q = 80 and 120 it moved SNDR by less than
0.5 dB, and the model solves a and b for the measured window and carries the residue. Ending the window at
the comparator's sampling instant, or clocking the comparator from the same delayed edge,
removes it.
