# ==============================================================================
# test_spice.py : sign-off environment, code sources and log figures
# ==============================================================================
import numpy as np
import pytest

from model import spice

HEADER = """* slow temp=-20 sample 2
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=2
"""


def environment(tmp_path, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
            "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "-20", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}


def test_corner_reads_the_environment(tmp_path):
    corner = spice.Corner.from_environment(environment(tmp_path))
    assert corner.vdd == pytest.approx(1.08)
    assert corner.temp == pytest.approx(-20)
    assert corner.mismatch


def test_corner_refuses_a_missing_entry_or_file(tmp_path):
    values = environment(tmp_path)
    del values["SIGNOFF_HEADER"]
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment(values)
    values = environment(tmp_path)
    values["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(spice.SimulationError):
        spice.Corner.from_environment(values)


def test_nominal_header_drops_every_mismatch_section(tmp_path):
    corner = spice.Corner.from_environment(environment(tmp_path))
    text = corner.nominal_header().read_text()
    assert "_mismatch" not in text
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text


def test_code_sources_put_the_code_on_the_pins():
    lines = spice.code_sources("f", 0b10000101, 8, 1.2).splitlines()
    levels = [float(line.split()[-1]) for line in lines]
    assert levels == [1.2, 0, 1.2, 0, 0, 0, 0, 1.2]
    with pytest.raises(ValueError):
        spice.code_sources("q", 32, 5, 1.2)
    with pytest.raises(ValueError):
        spice.code_sources("q", -1, 5, 1.2)


def test_figures_take_the_last_value_of_each_name():
    log = "p_mw = 1.5\nnoise\ni_ua = -2e-1\np_mw = 2.5\nnot a = figure here\n"
    assert spice.figures(log) == {"p_mw": 2.5, "i_ua": -0.2}


def test_read_table_drops_scale_columns_and_checks_width(tmp_path):
    path = tmp_path / "table.txt"
    np.savetxt(path, np.array([[0.0, 1.0, 0.0, 2.0], [1.0, 3.0, 1.0, 4.0]]))
    table = spice.read_table(path, 2)
    assert table.tolist() == [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]]
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 3)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", 1)
