# Pacora

Pacora is a power-gated continuous-time bandpass delta-sigma IF digitiser on IHP SG13G2
(sg13_lv MOS, 1.2 V) for a duty-cycled 2.4 GHz receiver. It sub-samples a 240 MHz IF at
320 MHz, so the input sits at three quarters of the clock and appears at 80 MHz in the
one-bit bitstream. A Gm-C resonator of two Nauta integrators shapes the noise away from
240 MHz, and a look-ahead digital filter (1 + fn2 z^-2)/(1 + fd2 z^-2) sits inside the loop.
The filter precomputes its next output bit for both comparator decisions, so the loop pays
only one kit mux2 delay between the comparator and the DAC.

```
INP/INN -> gm_in -> N1 -> integrator -> N2 -> comparator (StrongARM + SR latch) -> x = DX
  100 ohm            ^ <- integrator <- |                                          |
  per side           |   (F caps, Q neg-R, CM control)                  mux2 select |
                     |                                s+, s- (look-ahead filter) -> mux2 -> flop (CLK fall) -> v = DOUT
                     +---- IA on N1, IB on N2 <---- dac (half-period RZ, CLK low) <----------------------------+
bias (constant-gm on rppd, start-up, PD) feeds gm_in, resonator and dac
CLK -> clock gate on VDDD (enable = not PD) -> comparator, flop and DAC window
```

## Results

Each figure names the run that made it and whether it comes from the schematic or the
model. None is from an extracted layout yet, because no block is drawn.

RESULTS_TABLE

The full list of figures not yet met, with their reasons, is `signoff/pending`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11,
and `signoff`, the sign-off command that judges the project against its specification.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Python packages are
listed in `requirements.txt`.

## Commands

Run the whole loop at the typical corner and plot its bitstream spectrum to
`build/spectrum/spectrum_tt.png`:

    make spectrum

Pass the tests (unit tests, `signoff run` on each configuration, and the pending list):

    make check

`.ci/run` installs the Python packages and runs `make check`.

## Layout of the repository

| folder | holds |
|---|---|
| `netlist/` | one analog block a file, and the top `pacora.spice` |
| `rtl/` | the look-ahead filter in SystemVerilog |
| `benches/` | ngspice decks and command benches |
| `model/` | the loop model, trim search and spectrum measurements |
| `tables/` | gm/ID and delay tables with their generators |
| `flow/` | the OpenROAD flow script for the filter |
| `tests/` | unit tests and planted faults |
| `doc/` | datasheet, design notes and design review |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
