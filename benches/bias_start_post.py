#!/usr/bin/env python3
# ==============================================================================
# bias_start_post.py : bias start-up figures from the bench waveforms
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "i(vspa)", "i(vsna)", "i(vspb)", "i(vsnb)", "i(vsa)",
           "v(sa)", "v(sb)", "v(pda)"]
BAND = 0.05
SETTLED = 200e-9
ALIVE = 2e-6
POWERDOWN = (0.8e-6, 0.95e-6)


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(field) for field in line.split()]
                          for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"unreadable number in {path}") from error
    if table.ndim != 2 or table.shape[0] < 50 or table.shape[1] != len(names):
        raise WaveformError(f"{path} has a ragged or short table")
    data = {name: table[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(data["time"]) < 0):
        raise WaveformError(f"time runs backwards in {path}")
    return data


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def mean_between(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise WaveformError(f"no samples between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def settled(time, value):
    return mean_between(time, value, time[-1] - SETTLED, time[-1])


def first_crossing(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    if not len(index):
        raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g}")
    k = index[0]
    return float(time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k]))


def settling_time(time, value, start):
    """Time after start at which value last leaves the band around its settled value."""
    final = settled(time, value)
    error = np.abs(value / final - 1) > BAND
    after = time > start
    outside = np.nonzero(error & after)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveformError("current never settles inside the band")
    # Interpolate the band crossing between the last outside and first inside sample
    low, high = value[last] / final - 1, value[last + 1] / final - 1
    edge = BAND if low > 0 else -BAND
    fraction = 0.0 if high == low else min(max((edge - low) / (high - low), 0.0), 1.0)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def figures(data, vdd):
    time = data["time"]
    finals = {name: settled(time, data[name]) for name in COLUMNS[1:5]}
    dead = [name for name, value in finals.items() if abs(value) < ALIVE]
    if dead:
        raise WaveformError(f"bias stays off ({', '.join(dead)} below {ALIVE * 1e6:g} uA)")

    release = first_crossing(time, data["v(pda)"], 0.5 * vdd, rising=False)
    supply = settled(time, data["v(sb)"])
    ramp_end = first_crossing(time, data["v(sb)"], 0.999 * supply, rising=True)

    t_release = max(settling_time(time, data["i(vspa)"], release),
                    settling_time(time, data["i(vsna)"], release))
    t_ramp = max(settling_time(time, data["i(vspb)"], ramp_end),
                 settling_time(time, data["i(vsnb)"], ramp_end))

    after = time > release
    peak = float(np.max(data["i(vspa)"][after]))
    overshoot = max(0.0, (peak / finals["i(vspa)"] - 1) * 100)
    supply_current = -settled(time, data["i(vsa)"])
    powerdown_current = -mean_between(time, data["i(vsa)"], *POWERDOWN)
    return {
        "t_ns": max(t_release, t_ramp) * 1e9,
        "t_release_ns": t_release * 1e9,
        "t_ramp_ns": t_ramp * 1e9,
        "overshoot_pct": overshoot,
        "i_unit_p_ua": finals["i(vspa)"] * 1e6,
        "i_unit_n_ua": -finals["i(vsna)"] * 1e6,
        "p_uw": supply_current * settled(time, data["v(sa)"]) * 1e6,
        "i_pd_na": powerdown_current * 1e9,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "bias_start.dat"
    if "SIGNOFF_VDD" not in os.environ:
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        result = figures(read(path), float(os.environ["SIGNOFF_VDD"]))
    except WaveformError as error:
        print(f"bias_start_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
