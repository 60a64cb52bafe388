# Pacora

Pacora is a power-gated continuous-time bandpass delta-sigma IF digitiser on IHP SG13G2
(sg13_lv MOS, 1.2 V) for a duty-cycled 2.4 GHz receiver. It sub-samples a 240 MHz IF at
320 MHz, so the input sits at three quarters of the clock and appears at 80 MHz in the
one-bit bitstream. A Gm-C resonator of two Nauta integrators shapes the noise away from
240 MHz, and a look-ahead digital filter (1 + fn2 z^-2)/(1 + fd2 z^-2) sits inside the loop.
The filter precomputes its next output bit for both comparator decisions, so the loop pays
only one kit mux2 delay between the comparator and the DAC, and no flop sits in that path.

```
INP/INN -> gm_in -> N1 -> integrator -> N2 -> comparator (StrongARM + SR latch, GCLK rise) -> x = DX
  100 ohm            ^ <- integrator <- |                                          |
  per side           |   (F caps, Q neg-R, CM control)                  mux2 select |
                     |                                s+, s- (look-ahead filter) -> mux2 -> v -> flop (GCLK rise) -> DOUT
                     +---- IA on N1, IB on N2 <---- dac window gates (GCLK fall + t_open to GCLK rise) <- v
bias (constant-gm on rppd, output drivers, start-up, PD) feeds gm_in, resonator and dac
CLK -> clock gate on VDDD (enable = not PD) -> GCLK -> comparator, dac window, filter, DOUT flop
```

## Results

Each figure names the run that made it and whether it comes from the schematic or the
model. None is from an extracted layout yet: only the resonator's F capacitor bank is
drawn, outside the sign-off run.

The table below comes from `bash .ci/run` (`signoff run signoff/pacora.toml`) on a clean
clone of commit 5dd6ac2, except the loop and model rows. In that run the filter words were
066h and 100h, which were then returned to F00h and F80h, and the model bench stopped on a
kit cell missing from its cell list; the loop and model rows come from `signoff sim
signoff/pacora.toml loop --corner tt,slow,fast` and `signoff sim signoff/pacora.toml model
--corner tt,slow,fast` on the final content. Every analog figure is from the schematic with
estimated wire loads, and the sndr row from the loop model with block terms from schematic
runs at the same corner. The slow corner is ss, 1.08 V, -20 C and the fast corner ff,
1.32 V, 85 C. The CI run of the final commit itself was not run before this was written.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| f0 (MHz), -20/27/85 C | 235.2 to 244.8 | 239.68 / 240.28 / 239.89 | 239.52 / 240.46 / 240.25 | 239.82 / 239.95 / 243.33 | schematic | met |
| ring_q, -20/27/85 C | at least 30 | 51.9 / 50.0 / 39.2 | 64.2 / 56.1 / 47.0 | 46.2 / 38.7 / 37.5 | schematic | met |
| ring_decays, -20/27/85 C | at most 0.5 | 0.003 / 0.003 / 0.001 | 0.010 / 0.005 / 0.002 | 0.002 / 0.001 / 0.000 | schematic | met |
| ring_yield, 40 samples | at least 0.95 | | 25 of 39 (-20 C), 35 of 40 (85 C) | | schematic | pending |
| sndr (dB) | at least 46 | 35.3 | 31.1 | 35.7 | model | pending |
| wakeup (us) | at most 1 | 0.675 | 0.944 | 0.516 | schematic | met |
| pd_current (uA) | at most 2 | 0.010 | 0.0003 | 0.589 | schematic | met |
| active_power (mW) | at most 4.5 | 2.72 | | | schematic | met |
| loop_tt, notch (dB) | at least 15 | 25.67 | 19.52 | 24.40 | schematic | met |
| agree_tone (dB) | at most 1 | 0.256 | 0.767 | 0.265 | schematic and model | met |
| agree_noise (dB) | at most 3 | 0.965 | 0.922 | 0.725 | schematic and model | met |
| bias_startup (ns) | at most 500 | 226 | 249 | 215 | schematic | met |
| cm_stability (%) | at most 30 | 1.8 | 2.8 | 1.9 | schematic | met |
| logic_failures, cycles, reset | 0, at least 10000, 0 | 0, 12400, 0 | | | RTL | met |
| setup_slack, hold_slack, route_violations | | | | | flow | pending |
| source_margin (mV), project row | at least 50 | 60.9 | -53.3 | 170.2 | schematic | pending |
| bias_loop_gain, project row | at most 0.7 | 0.447 | 0.450 | 0.456 | schematic | met |
| bias_spread, project row, 20 samples | at most 0.025 | | 0.0148 (-20 C), 0.0098 (85 C) | | schematic | met |
| dac_ratio, project row | 2.35 to 2.45 | 2.391 | 2.394 | 2.388 | schematic | met |

The three planted faults were caught in that run: a DAC clamp slip (pd_current 6.57 uA at
fast), a DAC ratio slip (IB/IA 2.003) and a filter slip (12029 failing cycles).

The CI run took 3249 s (54 minutes) of wall time on 8 cores and 287 core-minutes of CPU,
against a budget of 150 core-minutes, so a 2-core machine would need about 2.4 hours. Most
of it is the 80 mismatch ring-downs, the nine two-run ring-downs and the three whole-loop
benches (about 25 minutes a corner).

The bitstream spectrum of the typical corner below is the last 512 clocks of the loop bench
on the final content (schematic), drawn by `python3 -m benches.spectrum FILE` from its
`dout.txt`.

![DOUT spectrum at the typical corner](doc/spectrum_tt.png)

The full list of figures not yet met, with their reasons, is `signoff/pending`.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen,
KLayout with its Python module, Python 3.11, and `signoff`, the sign-off command that judges the project against its specification.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Python packages are
listed in `requirements.txt`.

## Commands

Run the whole loop at the typical corner and plot its bitstream spectrum to
`build/spectrum/spectrum_tt.png`:

    make spectrum

Pass the tests (unit tests, `signoff run` on each configuration, and the pending list):

    make check

Both install the Python packages first. `.ci/run` runs `make check`. The quick unit tests
alone are `make test`. `make layout` draws the resonator, extracts it and merges its
parallel devices into the netlist that the benches simulate, with gdstk installed into
the EDA Python that holds the klayout module; `make check` runs it first. Longer runs
outside CI are `make crossed` (each block's shortest bench at the crossed corners) and
`make flow` (the filter through OpenROAD).

## Layout of the repository

| folder | holds |
|---|---|
| `netlist/` | one analog block a file, and the top `pacora.spice` |
| `rtl/` | the look-ahead filter in SystemVerilog |
| `benches/` | ngspice decks and command benches |
| `model/` | the loop model, trim search and spectrum measurements |
| `tables/` | gm/ID and delay tables with their generators |
| `layout/` | the resonator layout script and the merge of its extraction |
| `flow/` | the OpenROAD flow script for the filter |
| `tests/` | unit tests and planted faults |
| `doc/` | datasheet, design notes and design review |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
