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
CLK -> clock gate on VDDD (enable = not PD) -> flop, filter and DAC; the DAC's delayed clock CLKD clocks the comparator
```

## Results

Each figure names the run that made it and whether it comes from the schematic or the
model. None is from an extracted layout yet, because no block is drawn.

The table below comes from `signoff run signoff/pacora.toml` on a clean clone of this
repository (the CI run); every analog figure is from the schematic with estimated wire
loads, the sndr row from the loop model with block terms from schematic runs at the same
corner. The slow corner is ss, 1.08 V, -20 C and the fast corner ff, 1.32 V, 85 C.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| f0 (MHz), -20/27/85 C | 235.2 to 244.8 | 239.80 / 239.86 / 240.20 | 240.26 / 239.87 / 239.66 | 240.21 / 239.76 / 240.65 | schematic | met |
| ring_q, -20/27/85 C | at least 30 | 146 / 138 / 130 | 298 / 191 / 155 | 122 / 111 / 114 | schematic | met |
| ring_decays, -20/27/85 C | at most 0.5 | 0.12 / 0.12 / 0.10 | 0.33 / 0.19 / 0.14 | 0.10 / 0.06 / 0.08 | schematic | met |
| ring_yield, 40 samples | at least 0.95 | | 0.475 (-20 C), 0.625 (85 C) | | schematic | pending |
| sndr (dB) | at least 46 | 33.7 | 35.4 | 33.9 | model | pending |
| wakeup (us) | at most 1 | 0.94 | not settled | 0.88 | schematic | pending |
| pd_current (uA) | at most 2 | 0.009 | 0.0003 | 0.55 | schematic | met |
| active_power (mW) | at most 4.5 | 2.51 | | | schematic | met |
| loop_tt, notch (dB) | at least 15 | 19.6 | -2.5 | 23.9 | schematic | loop_tt met, notch pending |
| agree_tone (dB) | at most 1 | 0.20 | 5.8 | 0.25 | schematic and model | pending |
| agree_noise (dB) | at most 3 | 0.12 | 13.3 | 1.18 | schematic and model | pending |
| bias_startup (ns) | at most 500 | 105 | 127 | 98 | schematic | met |
| cm_stability (%) | at most 30 | 1.1 | 1.5 | 1.2 | schematic | met |
| logic_failures, cycles, reset | 0, at least 10000, 0 | 0, 12400, 0 | | | RTL | met |
| setup_slack, hold_slack, route_violations | | | | | flow | pending |

The CI run took 83 minutes on 8 cores, most of it in the three whole-loop benches (about 45 minutes
each, one core each) and the 80 mismatch ring-downs.

The bitstream spectrum of the typical corner below is the last 512 clocks of the CI
run's loop bench (schematic), drawn by `python3 -m benches.spectrum FILE` from its `dout.txt`.

![DOUT spectrum at the typical corner](doc/spectrum_tt.png)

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
