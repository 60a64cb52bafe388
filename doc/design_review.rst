==============================
Pacora design review findings
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below gives the failing case, its severity, the fix taken and the
test or run that covers it. The plan was fixed before the first circuit, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - s± taken as the sign bit of ±1 + c gives s+ = 0 and s- = 1 at c = 0,
       so with the filter off the DAC sees the inverse of x and the loop
       feedback turns positive.
     - high
     - s± is 1 when ±1 + c >= 0. One bit table holds in the RTL, the model,
       the transistors and the datasheet.
     - Logic bench directed case with FN2 = FD2 = 0 (s_pos = 1, s_neg = 0,
       v = x in every cycle); loop bench at tt shows DOUT equal to DX with
       the filter off.
   * - DR2
     - DAC edges follow the comparator decision and the filter registers, so
       the mux glitches and the decision time reaches the DAC as 10 to 25 ps
       rms of edge jitter.
     - high
     - A kit flop captures v on the falling edge and the DAC drives only in
       the clock-low half, from a delayed clock that also clocks the
       comparator. Bridge delays are set, never left at 1 ns. Superseded by
       R3.
     - Loop bench prints DAC switch transitions per period and the edge
       spread against CLK; comparator bench prints decision time against
       input.
   * - DR3
     - An NRZ pulse with loop delay leaves a z^-3 residue that a and b cannot
       cancel (0.245 at 0.112 Ts).
     - medium
     - Half-period return-to-zero pulse, delayed by half a period.
     - Model unit test solves a and b for the pulse and checks the NTF
       coefficient by coefficient.
   * - DR4
     - Full scale that leaves out the pulse content at 3fs/4 and the IB path
       puts the "-6 dBFS" tone 4 to 9 dB away from the model's tone.
     - high
     - V_FS comes from the model at each corner, and every bench sets its
       tone from it.
     - Model known-answer test at -20 dBFS; the agree_tone row.
   * - DR5
     - Codes trimmed with the comparator as the only load give a loop Q of 12
       to 29 and an f0 shifted by about 1%.
     - high
     - Every trim and resonator bench loads the resonator with gm_in biased
       on its source, the DAC powered and the comparator and its mux load.
     - Resonator, ringdown and ringdown_mc benches use one fixture, the
       loaded resonator.
   * - DR6
     - Supply-driven inverters move gm by about ±50% over supply, beyond any
       trim range.
     - high
     - Gm cells on current-fed rails from the constant-gm reference on rppd;
       F widened to 8 bits.
     - Resonator bench prints f0 at the lowest and highest F code beside the
       trimmed f0 at every corner and temperature.
   * - DR7
     - A trim inside a mismatch run sees its own sample, so a strong sample is
       retrimmed and passes.
     - medium
     - ringdown_mc trims on the corner's nominal models, then rings the
       sample down with those codes.
     - ring_yield row; unit test that the nominal header holds no mismatch
       section.
   * - DR8
     - The clock gate on VDDA toggles with its enable low and draws 4.5 uA in
       power-down.
     - high
     - The clock gate sits on VDDD; nothing on VDDA toggles in power-down.
     - Powerdown bench compares VDDA current with CLK running and stopped.
   * - DR9
     - A ±2 filter word wraps +1 + c to a negative value when c is largest.
     - medium
     - 12-bit saturating word with 8 fractional bits.
     - Logic bench saturation cases; the model logs the largest ``|c|`` and ``|y|``.
   * - DR10
     - The filter's gain in SNDR is unproven and the tone can leave x.
     - high
     - DOUT carries v, and the ideal loop answers the question first.
     - Model study table in the design notes; the sndr row.
   * - DR11
     - A 2048-clock whole-circuit record would take about 45 minutes.
     - medium
     - No CI transistor record longer than 512 settled clocks; binary units
       as single devices with m.
     - CI wall time and the loop bench run time, recorded in the README.
   * - R2.1
     - The filter launches s± on the edge that captures v, and the v flop
       sees a later gated clock, so the flop can capture s±(n+1).
     - high
     - s± are launched from registers on the rising edge, half a period away
       from the falling edge that captures v.
     - Logic bench checks s± against the reference on the rising edge; the
       flow constrains the outputs against the falling edge.

2. Findings on the first circuit
================================

The first circuit was reviewed from its netlists, waveforms, loop model and
sign-off records, with short benches rerun at one corner each and an
independent ideal loop. The findings and the work they caused are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At slow, -20 C the ring after the kick falls from 30.7 mV to 9.8 mV
       and holds there, yet the bench reads Q = 298 and a tail of 0.33, so
       ring_q and ring_decays pass a resonator that keeps oscillating.
     - high
     - The ring is the kicked run minus the unkicked run in one trim state.
       The tail is the largest envelope ratio over 95 cycles while the ring
       stays above 1% of its cycle-5 envelope, and the record runs until a
       ring of the trimmed Q has fallen below 1%.
     - Unit tests: a decay onto a 10% floor fails, a clean Q = 300 decay
       passes, a ring on a 160 MHz line reads its own Q. ringdown bench at
       every corner and temperature.
   * - R2
     - ringdown_mc took the tail over cycles 5 to 40, so every clean ring
       with Q above 159 failed.
     - high
     - Each sample is judged by the ring_decays window, cycles 5 and 100,
       from its least damped mode.
     - Unit tests of window_ratio and of the least damped mode in either
       order; ring_yield row.
   * - R3
     - At slow the comparator on the delayed clock, the mux and the output
       flop need 1.73 ns against half a period, and the DAC switches four
       times a period.
     - high
     - Comparator on GCLK, window gates open a fixed delay after GCLK fall
       and close on GCLK rise, no flop between comparator and DAC.
     - Loop bench at slow (notch, wake-up, agreement, DAC transitions) and
       the timing table at slow in the design notes.
   * - R4
     - The DAC's switched node capacitance and output conductance move f0 by
       1.8 MHz and Q from 80 to 49.5 between idle and switching.
     - high
     - Trim and ring benches in one fixed switching state. The DAC still
       moves f0 by 0.70 MHz and 1/Q by 0.0024 between idle and switching at
       slow; an output-cascode stage that cut this to 0.20 MHz had no
       headroom and is not in the design. Open.
     - Model bench prints in-loop f0 and Q at every corner.
   * - R5
     - sigma(1/Q) = 0.0153 at slow with fixed codes, mostly from the diode
       and cross inverters, and one Q LSB is 0.0037 in 1/Q.
     - high
     - Not fixed. Wider, longer inverters bring it to 0.0077 at -20 C and
       0.0061 at 85 C. A common-mode loop in place of the diode and cross
       inverters reached 0.0057 but failed the common-mode kick, and
       smaller diode and cross inverters reached 0.0035 with common-mode
       steps of up to 77 mV; neither is in the design.
     - ring_yield row; sigma(1/Q) by device group in the design notes.
   * - R6
     - The model's window comes from an ideal pulse into the flop, so it
       misses the comparator and the mux.
     - high
     - Window and decision time measured through comparator, latch, mux and
       gates at the corner; a late decision is a wrong bit in the model. The
       window is dated from the comparator's sampling instant, measured at
       the same corner with an input step that comes later every clock (262
       ps after GCLK's mid-rail crossing at slow, 118 ps at tt, 69 ps at
       fast); dated from the crossing, the model gave 3.6 dB more in-band
       noise than the transistors at slow.
     - agree_tone and agree_noise at every corner; unit tests of the
       sampling instant.
   * - R7
     - FN2 = F00h and FD2 = F80h leave v = x in exact arithmetic.
     - medium
     - Not fixed. The active setting found at Q 160 (066h, 100h) put the
       filter's poles on fs/4 and overloaded the model at slow. Three damped
       settings chosen with the block terms missed the noise agreement at
       slow by 3.2 to 6.6 dB, because the model flips x more often than the
       transistors. With the model's window dated from the comparator's
       sampling instant (R6), 073h and 0DAh held both agreement rows at every
       corner, but the filter raised the noise within 20 MHz of the band by 5
       to 6 dB and the wake-up at fast read 1.56 us against 1 us. The words
       stay F00h and F80h.
     - Model test counting v != x in floating point, a listed miss.
   * - R8
     - 512-clock agreement rows cannot see an in-band error of 15 to 20 dB.
     - medium
     - In-loop f0 and Q from the switching resonator. The longer transistor
       record is not built yet.
     - The recorded long run, when built.
   * - R9
     - The bias start-up bench carries a fraction of the real gate load on
       VBP and VBN.
     - medium
     - The bench carries the real blocks on VBP and VBN.
     - bias_start row at every corner; wakeup row.
   * - R10
     - Rail sources in triode at slow make f0 follow VDDA.
     - medium
     - Fixed. Inverters at lower current density with L = 0.5 um NMOS and
       gm_in on three wider units keep 56 mV at slow and 58 mV at ss,
       1.08 V, 85 C. f0 still moves 1.5 MHz per 10 mV of VDDA at slow,
       set by the rail source's output resistance.
     - source_margin row.
   * - R11
     - The second circuit fault has no passing row to flip.
     - medium
     - Project row dac_ratio on IB/IA, the DAC term of the model, with a
       DAC slip against it.
     - The dac_ratio_slip fault.
   * - R12
     - CI takes about 240 core-minutes.
     - medium
     - Shorter power-down runs, a single kicked run of 30 cycles for
       each mismatch sample, and a 40 ps step in the ring benches took it to
       246 core-minutes. ngspice's chgtol at 1e-13 (the same DOUT bits over
       the loop's first 95 converting clocks), the kick 15 ns after the
       clocks start, one nominal trim shared by the mismatch samples of a
       corner, ring-down records sized from the trimmed Q and a single
       operating point per AC trim took it to 143 core-minutes and 1703 s on
       8 cores, but two later runs of the same benches took 151 and 162
       core-minutes, so the budget is not held with margin and stays
       pending.
     - CI wall time and core-minutes in the README.
   * - R13
     - No wire load on several nets, tt bridge delays at every corner, no
       bias loop bench.
     - low
     - Wire loads added, bridge delays per corner, bias_loop bench.
     - Those benches.
   * - R14
     - Documents mark unmet rows as met and disagree on figures.
     - low
     - Figures from one named run, pending rows checked against it.
     - The README and design notes.
   * - R15
     - Bias mismatch spreads f0 by 3.7%, beyond the F range at fast and hot.
     - medium
     - Bias core with 194 mV across its resistor and larger devices; the
       unit-current spread at slow fell from 7.3% to 1.5%. On the drawn
       resonator the trim sets F = 32 at slow, -20 C and F = 212 at fast,
       85 C, more than three sigma of the f0 spread from either end.
     - bias_spread row; f0 of each sample printed beside ring_yield.
   * - R16
     - The clocked comparator's kickback sustains a limit cycle of 3.6 mV
       at tt and 8.8 mV at slow.
     - high
     - Cross-coupled neutralising capacitors cut the differential kick from
       1.06 fC to 0.39 fC; a clocked ring at slow went from a limit cycle to
       Q 78.8. The comparator still moves 1/Q by 0.0008 against 0.0005.
     - ringdown at every corner with the ring below 1% of the kick.
   * - R17
     - Datasheet omitted that codes hold only at their trim's VDDA and
       temperature, and that VDDD equals VDDA; otherwise f0 leaves its
       band, the resonator goes undamped, or power-down current rises.
     - medium
     - Sections 2 and 3.3 state both.
     - Documents only.

3. Findings on the changed plan
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - Cutting the DAC current three times cuts the swing three times and
       leaves the Gm-cell noise, losing 9.5 dB of thermal SNR.
     - high
     - The swing is kept, the neg-R units are made linear over it.
     - Model bench prints the noise term at every corner.
   * - CR2
     - A window that opens on GCLK fall passes the old bit's polarity after a
       late decision.
     - high
     - The StrongARM decides while GCLK is high, and the window opens a
       fixed delay after GCLK fall.
     - Comparator bench 10 uV case; the loop bench's DAC edge figures at
       slow.
   * - CR3
     - A trim in an undefined switching state gives no repeatable code, and
       a toggling DAC forces a 160 MHz line that reads as a floor.
     - high
     - One fixed state, v toggling every clock and the comparator clocked;
       the ring is the kicked run minus the unkicked run.
     - Unit test of the difference on a synthetic forced ring.
   * - CR4
     - Q 200 with sigma(1/Q) 0.0013 leaves only 2 sigma to Q 430.
     - medium
     - Q 160 target with the code rounded toward more damping belongs to the
       resonator that is not built yet; the present resonator still trims
       to an AC Q of 80.
     - ring_yield row.
   * - CR5
     - A switching-state trim in every bench breaks the CI budget.
     - medium
     - AC search in every bench, and the switching state only in the
       ring-downs and the model's in-loop ring, which confirm the codes
       with one transient each.
     - CI wall time and core-minutes.
