#!/usr/bin/env python3
# ==============================================================================
# logic.py : filter RTL bench against the bit-exact reference
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import filter as lookahead  # noqa: E402

RTL = ROOT / "rtl" / "lookahead_filter.sv"
BENCH = ROOT / "benches" / "logic"
SEED = 20240
BUILD_JOBS = 2

MODE_RANDOM = 0
MODE_OFF = 1
MODE_TOP = 2
MODE_BOTTOM = 3

# (fn2, fd2, cycles, mode, x pattern)
SEGMENTS = [
    (0.0, 0.0, 3000, MODE_OFF, "random"),
    (-0.98, 1.09, 4000, MODE_RANDOM, "random"),
    (-0.5, 0.6, 3000, MODE_RANDOM, "random"),
    (0.75, -0.4, 1500, MODE_RANDOM, "random"),
    (-7.99, 7.99, 500, MODE_RANDOM, "random"),
    (7.99609375, -8.0, 200, MODE_TOP, "high"),
    (7.99609375, -8.0, 200, MODE_BOTTOM, "low"),
]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Vectors from the reference
# ------------------------------------------------------------------------------
def segment_vectors(fn2_word, fd2_word, x_bits):
    state = lookahead.new_state()
    rows = []
    for bit in x_bits:
        c = lookahead.next_c(state, fn2_word, fd2_word)
        x = 1 if bit else -1
        v = lookahead.filter_step(state, x, fn2_word, fd2_word)
        rows.append((int(bit), int(c >= -lookahead.ONE), int(c >= lookahead.ONE), int(v > 0), int(c)))
    return rows


def write_vectors(path, seed=SEED):
    rng = np.random.default_rng(seed)
    lines = []
    for fn2, fd2, cycles, mode, pattern in SEGMENTS:
        fn2_word = lookahead.to_word(fn2)
        fd2_word = lookahead.to_word(fd2)
        if pattern == "random":
            x_bits = rng.integers(0, 2, cycles)
        else:
            x_bits = np.full(cycles, 1 if pattern == "high" else 0)

        # Cross-check the step loop against the vectorised run
        s_pos, s_neg, v = lookahead.run(x_bits, fn2_word, fd2_word)
        rows = segment_vectors(fn2_word, fd2_word, x_bits)
        if [r[1:4] for r in rows] != list(zip(s_pos, s_neg, (v > 0).astype(int))):
            raise BenchError("reference step and run disagree")

        lines.append(f"segment {fn2_word} {fd2_word} {cycles} {mode}")
        lines.extend(" ".join(str(value) for value in row) for row in rows)
    Path(path).write_text("\n".join(lines) + "\n")
    return sum(segment[2] for segment in SEGMENTS)


# ------------------------------------------------------------------------------
# Figures from a simulator log
# ------------------------------------------------------------------------------
def read_figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"figure {name} printed {len(found)} times")
    return int(found[0])


def require_marker(log, marker):
    if not re.search(rf"^{re.escape(marker)}\s*$", log, re.MULTILINE):
        raise BenchError(f"simulation did not reach '{marker}'")


def run(command, cwd, log_name):
    tool = command[0]
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(cwd) / log_name).write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log[-4000:])
        raise BenchError(f"{tool} exited with {result.returncode}")
    return log


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def verilator_bench(work):
    vectors = work / "vectors.txt"
    expected = write_vectors(vectors)
    shutil.rmtree(work / "obj_dir", ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", str(BUILD_JOBS),
         "--top-module", "tb_lookahead", "--Mdir", str(work / "obj_dir"),
         "-o", "tb_lookahead", str(RTL), str(BENCH / "tb_lookahead.sv")],
        work, "verilator_build.log")
    log = run([str(work / "obj_dir" / "tb_lookahead"), f"+vectors={vectors}"],
              work, "verilator_run.log")
    require_marker(log, "bench complete")
    cycles = read_figure(log, "cycles")
    if cycles != expected:
        raise BenchError(f"bench checked {cycles} of {expected} cycles")
    return read_figure(log, "failures"), cycles


def icarus_reset_test(work):
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH / "tb_reset.sv")],
        work, "iverilog_build.log")
    log = run(["vvp", "-n", str(image)], work, "reset_run.log")
    require_marker(log, "reset test complete")
    return read_figure(log, "x_after_reset"), read_figure(log, "reset_value_errors")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, cycles = verilator_bench(work)
        unknown, reset_errors = icarus_reset_test(work)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures + reset_errors}")
    print(f"cycles = {cycles}")
    print(f"x_after_reset = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
