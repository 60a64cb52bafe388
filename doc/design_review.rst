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
       comparator. Bridge delays are set, never left at 1 ns.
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
