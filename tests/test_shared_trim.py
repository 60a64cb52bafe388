# ==============================================================================
# test_shared_trim.py : one nominal trim for the mismatch samples of a corner
# ==============================================================================
import json
from types import SimpleNamespace

import pytest

from model import spice, trim

CODES = trim.Trim(32, 4, 239.6e6, 78.5, 280e6, 150e6)


def corner_in(tmp_path, seed="1", temp="-20"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt resonator a b\n.ends\n")
    header = tmp_path / f"header_{seed}_{temp}.spice"
    header.write_text(f"* slow temp={temp} sample {seed}\n.lib models.lib mos_ss\n"
                      f".option seed={seed} reltol=1e-3\n.temp {temp}\n")
    return SimpleNamespace(netlist=netlist, vdd=1.08), header


@pytest.fixture
def counted(monkeypatch):
    calls = []

    def fake_trim(corner, directory, header=None):
        calls.append(header)
        return CODES

    monkeypatch.setattr(trim, "trim", fake_trim)
    return calls


def test_samples_of_one_corner_share_one_trim(tmp_path, counted):
    first, first_header = corner_in(tmp_path, seed="1")
    second, second_header = corner_in(tmp_path, seed="2")
    codes_a, place_a = trim.shared_trim(first, first_header, tmp_path / "shared")
    codes_b, place_b = trim.shared_trim(second, second_header, tmp_path / "shared")
    assert codes_a == codes_b == CODES
    assert place_a == place_b
    assert len(counted) == 1


def test_another_temperature_trims_again(tmp_path, counted):
    cold, cold_header = corner_in(tmp_path, temp="-20")
    hot, hot_header = corner_in(tmp_path, temp="85")
    _, cold_place = trim.shared_trim(cold, cold_header, tmp_path / "shared")
    _, hot_place = trim.shared_trim(hot, hot_header, tmp_path / "shared")
    assert cold_place != hot_place
    assert len(counted) == 2


def test_garbled_record_fails(tmp_path, counted):
    corner, header = corner_in(tmp_path)
    place = tmp_path / "shared" / trim.trim_inputs(header, corner.netlist, corner.vdd)
    place.mkdir(parents=True)
    (place / "trim.json").write_text(json.dumps({"f_code": 32}))
    with pytest.raises(spice.SimulationError):
        trim.shared_trim(corner, header, tmp_path / "shared")
    assert counted == []
