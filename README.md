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

The resonator is drawn, and every bench simulates its extraction (parallel fingers and F
units merged by `make layout`) with the other blocks as schematics with estimated wire
loads. signoff labels such rows "on the schematic", because the other blocks are not drawn.

The table below comes from `bash .ci/run` (`signoff run` on each configuration) on a clean
clone of commit 848a210. The slow corner is ss, 1.08 V, -20 C and the fast corner ff,
1.32 V, 85 C. Every figure is from the drawn resonator's extraction with the other blocks as
schematics, except sndr, which comes from the loop model with block terms from runs at the
same corner.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| f0 (MHz), -20/27/85 C | 235.2 to 244.8 | 240.04 / 239.98 / 239.74 | 239.62 / 239.79 / 239.75 | 239.97 / 240.09 / 239.88 | met |
| F code, -20/27/85 C | | 104 / 112 / 121 | 32 / 42 / 52 | 199 / 205 / 212 | |
| ring_q, -20/27/85 C | at least 30 | 57.2 / 51.2 / 45.7 | 61.7 / 65.0 / 57.0 | 49.5 / 41.5 / 43.4 | met |
| ring_decays, -20/27/85 C | at most 0.5 | 0.006 / 0.003 / 0.002 | 0.008 / 0.010 / 0.005 | 0.002 / 0.001 / 0.001 | met |
| ring_yield, 40 samples | at least 0.95 | | 37 of 40 (-20 C), 40 of 40 (85 C) | | pending |
| sndr (dB, model) | at least 46 | 35.36 | 34.75 | 33.24 | pending |
| wakeup (us) | at most 1 | 0.462 | 0.609 | 0.384 | met |
| pd_current (uA) | at most 2 | 0.009 | 0.0003 | 0.583 | met |
| active_power (mW) | at most 4.5 at tt | 2.75 | 1.47 | 4.88 | met |
| notch (dB) | at least 15 | 27.94 | 27.11 | 23.99 | met |
| agree_tone (dB) | at most 1 | 0.276 | 0.296 | 0.433 | met |
| agree_noise (dB) | at most 3 | 1.396 | 0.215 | 1.386 | met |
| bias_startup (ns) | at most 500 | 201 | 223 | 196 | met |
| cm_stability (%) | at most 30 | 1.36 | 1.31 | 1.47 | met |
| logic_failures, cycles, reset | 0, at least 10000, 0 | 0, 12400, 0 | | | met |
| setup_slack, hold_slack, route_violations | | | | | pending |
| resonator area (um2) | reported | 111,047 | | | |
| source_margin (mV), project row | at least 50 | 229.7 | 56.4 | 396.4 | met |
| bias_loop_gain, project row | at most 0.7 | 0.447 | 0.450 | 0.456 | met |
| bias_spread, project row, 20 samples | at most 0.025 | | 0.0148 (-20 C), 0.0098 (85 C) | | met |
| dac_ratio, project row | 2.35 to 2.45 | 2.391 | 2.394 | 2.388 | met |

`signoff/resonator.toml` passed the kit's KLayout DRC and LVS on the drawn resonator in
the same run. Its f0 row (239.62 to 240.09 MHz) is pending, because the blocks that load
the resonator are not drawn. The four planted faults were caught: a DAC clamp slip
(pd_current 6.57 uA at fast), a DAC ratio slip (IB/IA 2.003), a filter slip (12029
failing cycles) and a layout slip that leaves the plate vias of one F column out (LVS).

The CI run took 1703 s (28 minutes) of wall time on 8 cores and 143 core-minutes of CPU
(8,565 s of user and system time), within the budget of 150 core-minutes, so a 2-core
machine needs about 75 minutes. Three more clean-clone runs gave the same figures: commit
ee62f32 (documents and a deck-text-preserving refactor on top) in 2011 s and 151 core-minutes
while two other simulations shared the machine, commit 7550cff (the final code, one
constant folded) in 1923 s and 162 core-minutes with the machine to itself, and commit
9bc8370 (documents only on top) in 2301 s and 184 core-minutes with no other simulation
running. The same work thus spans 143 to 184 core-minutes from run to run, and the budget
is not held; `signoff/pending` lists it. The 80 mismatch ring-downs, the nine two-run
ring-downs and the three whole-loop benches take most of it.

The bitstream spectrum of the typical corner below is the last 512 clocks of the loop bench
of that CI run (drawn resonator), drawn by `python3 -m benches.spectrum FILE` from its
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
parallel devices into the netlist that the benches simulate. It installs gdstk into the
EDA Python that holds the klayout module, and `make check` runs it first. Longer runs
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
