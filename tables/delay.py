#!/usr/bin/env python3
# ==============================================================================
# delay.py : kit cell delay table generator
# ==============================================================================
import argparse
import math
from concurrent.futures import ProcessPoolExecutor
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep import CORNERS, STDCELL, model_lines, run_deck, SimulationError  # noqa: E402

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "delay.csv"

COLUMNS = ["cell", "arc", "corner", "delay_ps", "slew_ps", "load"]

SETUP_STEPS = 10
WORKERS = 2
SETUP_PUSH = 0.10
WIRE = "2f"

# ------------------------------------------------------------------------------
# Shared pieces
# ------------------------------------------------------------------------------
# Every input is shaped by two kit inverters, the second one with a fanout of
# four, so each cell sees an FO4 edge rather than the ideal source's.
SUBCIRCUITS = f"""
.include {STDCELL}
.subckt shaper in out vdd
xa mid in vdd 0 sg13g2_inv_1
xb out mid vdd 0 sg13g2_inv_1
xl1 n1 out vdd 0 sg13g2_inv_1
xl2 n2 out vdd 0 sg13g2_inv_1
xl3 n3 out vdd 0 sg13g2_inv_1
.ends
.subckt fo4 in vdd
xl1 n1 in vdd 0 sg13g2_inv_1
xl2 n2 in vdd 0 sg13g2_inv_1
xl3 n3 in vdd 0 sg13g2_inv_1
xl4 n4 in vdd 0 sg13g2_inv_1
cw in 0 {WIRE}
.ends
.subckt flopload in vdd
xf q qn clk in vdd vdd 0 sg13g2_dfrbp_1
cw in 0 {WIRE}
.ends
"""

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.M)


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return (f"kit cell delay {corner}\n" + model_lines(process) + f".temp {temp}\n"
            f".param vdd={vdd}\nvdd vdd 0 {{vdd}}\n" + SUBCIRCUITS)


# Control-block measures cannot see .param values, so thresholds are written
# as numbers for the corner's supply.
def edge(vdd, name, trig, trig_edge, trig_td, targ, targ_edge, targ_td):
    half = 0.5 * vdd
    return (f"meas tran {name} trig v({trig}) val={half:.4f} {trig_edge}=1 td={trig_td} "
            f"targ v({targ}) val={half:.4f} {targ_edge}=1 td={targ_td}")


def slew(vdd, name, node, direction, td):
    low, high = (0.1 * vdd, 0.9 * vdd) if direction == "rise" else (0.9 * vdd, 0.1 * vdd)
    return (f"meas tran {name} trig v({node}) val={low:.4f} {direction}=1 td={td} "
            f"targ v({node}) val={high:.4f} {direction}=1 td={td}")


def collect(log, names):
    found = {name: float(value) for name, value in RESULT.findall(log)
             if _number(value)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"measurements failed: {', '.join(missing)}")
    return found


def _number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def control(measures, stop):
    names = [line.split()[2] for line in measures]
    lines = [".control", "set num_threads=1", f"tran 2p {stop}"]
    lines += measures
    lines += [f'echo "RESULT {name} $&{name}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ------------------------------------------------------------------------------
# Combinational arcs, flop clock-to-output and clock gate
# ------------------------------------------------------------------------------
def arcs_deck(corner):
    vdd = CORNERS[corner][1]
    clock = "pulse(0 {vdd} 1n 20p 20p 0.98n 2n)"
    data = "pulse(0 {vdd} 2n 20p 20p 1.98n 4n)"
    body = f"""
vclk clk_src 0 {clock}
vdat dat_src 0 {data}
xsc clk_src clk vdd shaper
xsd dat_src dat vdd shaper

* FO4 chain
xc1 c1 dat vdd 0 sg13g2_inv_1
xc2 c2 c1 vdd 0 sg13g2_inv_1
xc3 c3 c2 vdd 0 sg13g2_inv_1
xc4 c4 c3 vdd 0 sg13g2_inv_1
xc5 c5 c4 vdd 0 sg13g2_inv_1
xl1 c1 vdd fo4
xl2 c2 vdd fo4
xl3 c3 vdd fo4
xl4 c4 vdd fo4

* Multiplexer arcs, each loaded by a flop D pin
xma0 xa0 dat 0 0 vdd 0 sg13g2_mux2_1
xma1 xa1 0 dat vdd vdd 0 sg13g2_mux2_1
xms xs 0 vdd dat vdd 0 sg13g2_mux2_1
xla0 xa0 vdd flopload
xla1 xa1 vdd flopload
xls xs vdd flopload

* Flop and clock gate
xff q qn clk dat vdd vdd 0 sg13g2_dfrbp_1
xlq q vdd fo4
xcg gclk clk vdd vdd 0 sg13g2_lgcp_1
xlg gclk vdd fo4
"""
    measures = [
        edge(vdd, "inv_fo4_fall", "c2", "rise", "1.5n", "c3", "fall", "1.5n"),
        edge(vdd, "inv_fo4_rise", "c2", "fall", "3.5n", "c3", "rise", "3.5n"),
        slew(vdd, "inv_fo4_fall_slew", "c3", "fall", "1.5n"),
        slew(vdd, "inv_fo4_rise_slew", "c3", "rise", "3.5n"),
        edge(vdd, "mux_a0_rise", "dat", "rise", "1.5n", "xa0", "rise", "1.5n"),
        edge(vdd, "mux_a0_fall", "dat", "fall", "3.5n", "xa0", "fall", "3.5n"),
        slew(vdd, "mux_a0_rise_slew", "xa0", "rise", "1.5n"),
        slew(vdd, "mux_a0_fall_slew", "xa0", "fall", "3.5n"),
        edge(vdd, "mux_a1_rise", "dat", "rise", "1.5n", "xa1", "rise", "1.5n"),
        edge(vdd, "mux_a1_fall", "dat", "fall", "3.5n", "xa1", "fall", "3.5n"),
        slew(vdd, "mux_a1_rise_slew", "xa1", "rise", "1.5n"),
        slew(vdd, "mux_a1_fall_slew", "xa1", "fall", "3.5n"),
        edge(vdd, "mux_s_rise", "dat", "rise", "1.5n", "xs", "rise", "1.5n"),
        edge(vdd, "mux_s_fall", "dat", "fall", "3.5n", "xs", "fall", "3.5n"),
        slew(vdd, "mux_s_rise_slew", "xs", "rise", "1.5n"),
        slew(vdd, "mux_s_fall_slew", "xs", "fall", "3.5n"),
        edge(vdd, "ff_q_rise", "clk", "rise", "2.5n", "q", "rise", "2.5n"),
        edge(vdd, "ff_q_fall", "clk", "rise", "4.5n", "q", "fall", "4.5n"),
        slew(vdd, "ff_q_rise_slew", "q", "rise", "2.5n"),
        slew(vdd, "ff_q_fall_slew", "q", "fall", "4.5n"),
        edge(vdd, "icg_rise", "clk", "rise", "2.5n", "gclk", "rise", "2.5n"),
        edge(vdd, "icg_fall", "clk", "fall", "2.5n", "gclk", "fall", "2.5n"),
        slew(vdd, "icg_rise_slew", "gclk", "rise", "2.5n"),
        slew(vdd, "icg_fall_slew", "gclk", "fall", "2.5n"),
    ]
    tail, names = control(measures, "7n")
    return header(corner) + body + tail, names


def arcs(corner):
    text, names = arcs_deck(corner)
    log, _ = run_deck(text)
    found = collect(log, names)
    rows = []
    table = [
        ("sg13g2_inv_1", "A_Y", "inv_fo4", "FO4"),
        ("sg13g2_mux2_1", "A0_X", "mux_a0", "flop D + 2 fF"),
        ("sg13g2_mux2_1", "A1_X", "mux_a1", "flop D + 2 fF"),
        ("sg13g2_mux2_1", "S_X", "mux_s", "flop D + 2 fF"),
        ("sg13g2_dfrbp_1", "CLK_Q", "ff_q", "FO4"),
        ("sg13g2_lgcp_1", "CLK_GCLK", "icg", "FO4"),
    ]
    for cell, arc, stem, load in table:
        worst_delay = 0.0
        worst_slew = 0.0
        for direction in ("rise", "fall"):
            delay = found[f"{stem}_{direction}"] * 1e12
            transition = found[f"{stem}_{direction}_slew"] * 1e12
            if delay <= 0 or transition <= 0:
                raise SimulationError(f"{stem}_{direction} is not positive")
            rows.append([cell, f"{arc}_{direction}", corner, delay, transition, load])
            worst_delay = max(worst_delay, delay)
            worst_slew = max(worst_slew, transition)
        rows.append([cell, arc, corner, worst_delay, worst_slew, load])
    return rows


# ------------------------------------------------------------------------------
# Flop setup by bisection
# ------------------------------------------------------------------------------
def flop_delay(corner, lead, rising):
    """CLK to Q delay (s) when D moves `lead` seconds before the clock edge, or None."""
    start, final = ("0", "{vdd}") if rising else ("{vdd}", "0")
    edge_time = 3e-9
    data_time = edge_time - lead
    body = f"""
vclk clk_src 0 pulse(0 {{vdd}} 1n 20p 20p 0.98n 2n)
vdat dat_src 0 pwl(0 {start} {data_time:.6e} {start} {data_time + 20e-12:.6e} {final})
xsc clk_src clk vdd shaper
xsd dat_src dat vdd shaper
xff q qn clk dat vdd vdd 0 sg13g2_dfrbp_1
xlq q vdd fo4
"""
    direction = "rise" if rising else "fall"
    vdd = CORNERS[corner][1]
    measures = [edge(vdd, "clk_q", "clk", "rise", "2.5n", "q", direction, "2.5n")]
    tail, names = control(measures, "4.4n")
    log, _ = run_deck(header(corner) + body + tail)
    found = {name: float(value) for name, value in RESULT.findall(log) if _number(value)}
    value = found.get("clk_q")
    if value is None or value <= 0 or value > 1e-9:
        return None
    return value


def setup(corner, rising):
    """Smallest D lead at which clock-to-Q stays within SETUP_PUSH of its nominal."""
    nominal = flop_delay(corner, 800e-12, rising)
    if nominal is None:
        raise SimulationError(f"flop does not capture at {corner} with a long setup")
    limit = nominal * (1 + SETUP_PUSH)
    low, high = -100e-12, 800e-12
    good = flop_delay(corner, low, rising)
    if good is not None and good <= limit:
        raise SimulationError("flop captures even with D after the clock edge")
    for _ in range(SETUP_STEPS):
        middle = 0.5 * (low + high)
        value = flop_delay(corner, middle, rising)
        if value is not None and value <= limit:
            high = middle
        else:
            low = middle
    return high


def setups(corner):
    rows = []
    values = []
    for rising in (True, False):
        lead = setup(corner, rising) * 1e12
        direction = "rise" if rising else "fall"
        rows.append(["sg13g2_dfrbp_1", f"D_setup_{direction}", corner, lead, math.nan, "FO4"])
        values.append(lead)
    rows.append(["sg13g2_dfrbp_1", "D_setup", corner, max(values), math.nan, "FO4"])
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def corner_rows(corner):
    return arcs(corner) + setups(corner)


def write(rows, path, command):
    with open(path, "w") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write(",".join(COLUMNS) + "\n")
        for cell, arc, corner, delay, transition, load in rows:
            handle.write(f"{cell},{arc},{corner},{delay:.1f},{transition:.1f},{load}\n")


def main():
    parser = argparse.ArgumentParser(description="time kit cells into a delay table")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args()

    for corner in arguments.corners:
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
    rows = []
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for part in pool.map(corner_rows, arguments.corners):
            rows += part
    write(rows, arguments.output, "python3 tables/delay.py")
    print(f"{len(rows)} rows written to {arguments.output}")


if __name__ == "__main__":
    main()
