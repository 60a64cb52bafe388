# ==============================================================================
# test_bias_start_post.py : bias start-up measurement tests
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_start_post as post  # noqa: E402

VDD = 1.2
UNIT = 10e-6
RELEASE = 1e-6
RAMP = 10e-6
STOP = 12e-6


# ------------------------------------------------------------------------------
# Synthetic bench waveforms
# ------------------------------------------------------------------------------
def rise(time, start, tau, final):
    return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)) * (time > start)


def build(tau_release=30e-9, tau_ramp=20e-9, ramp_delay=0.0, dead=False, supply_current=40e-6):
    time = np.linspace(0, STOP, 24001)
    pd = np.where(time < RELEASE, VDD, VDD * np.clip(1 - (time - RELEASE) / 50e-12, 0, 1))
    ramp = VDD * np.clip(time / RAMP, 0, 1)
    release_current = rise(time, RELEASE, tau_release, UNIT)
    ramp_current = rise(time, RAMP + ramp_delay, tau_ramp, UNIT)
    if dead:
        release_current *= 0
    supply = np.where(time < RELEASE, -1e-9, -supply_current)
    return {
        "time": time,
        "i(vspa)": release_current,
        "i(vsna)": -release_current,
        "i(vspb)": ramp_current,
        "i(vsnb)": -ramp_current,
        "i(vsa)": supply,
        "v(sa)": VDD * np.ones_like(time),
        "v(sb)": ramp,
        "v(pda)": pd,
    }


def write(data, path):
    table = np.column_stack([data[name] for name in post.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(post.COLUMNS) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_exponential_settles_in_three_time_constants():
    result = post.figures(build(tau_release=40e-9, tau_ramp=10e-9), VDD)
    expected = 40e-9 * math.log(1 / post.BAND) * 1e9
    assert result["t_release_ns"] == pytest.approx(expected, rel=0.03)
    assert result["t_ns"] == pytest.approx(expected, rel=0.03)


def test_worst_case_is_taken_in_either_order():
    slow_release = post.figures(build(tau_release=60e-9, tau_ramp=10e-9), VDD)
    slow_ramp = post.figures(build(tau_release=10e-9, tau_ramp=60e-9), VDD)
    expected = 60e-9 * math.log(1 / post.BAND) * 1e9
    # the ramp reference is where the supply reaches 99.9% of its final value
    margin = 0.001 * RAMP * 1e9
    assert slow_release["t_ns"] == pytest.approx(expected, rel=0.03)
    assert slow_ramp["t_ns"] == pytest.approx(expected + margin, rel=0.03)
    assert slow_ramp["t_ramp_ns"] > 2 * slow_ramp["t_release_ns"]


def test_ramp_delay_counts_from_the_end_of_the_ramp():
    result = post.figures(build(tau_ramp=10e-9, ramp_delay=100e-9), VDD)
    expected = (0.001 * RAMP + 100e-9 + 10e-9 * math.log(1 / post.BAND)) * 1e9
    assert result["t_ramp_ns"] == pytest.approx(expected, rel=0.03)


def test_unit_currents_power_and_powerdown():
    result = post.figures(build(), VDD)
    assert result["i_unit_p_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["i_unit_n_ua"] == pytest.approx(10.0, rel=1e-3)
    assert result["p_uw"] == pytest.approx(48.0, rel=1e-3)
    assert result["i_pd_na"] == pytest.approx(1.0, rel=1e-3)


def test_bias_that_stays_off_gives_no_figure():
    with pytest.raises(post.WaveformError, match="stays off"):
        post.figures(build(dead=True), VDD)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(post.WaveformError):
        post.read(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bias_start.dat"
    write(build(), path)
    lines = path.read_text().splitlines()
    lines[100] = "0.0 nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError):
        post.read(path)


def test_main_prints_nothing_for_a_dead_bias(tmp_path, monkeypatch, capsys):
    path = tmp_path / "bias_start.dat"
    write(build(dead=True), path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", str(path)]) != 0
    assert "t_ns" not in capsys.readouterr().out


def test_round_trip_through_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "bias_start.dat"
    write(build(), path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["post", str(path)]) == 0
    assert "t_ns = " in capsys.readouterr().out
