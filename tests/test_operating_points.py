# ==============================================================================
# test_operating_points.py : Gm-cell devices found in schematic and extraction
# ==============================================================================
import pytest

from benches import operating_points

SCHEMATIC = """.subckt resonator VDD VSS VBP N1P N1N N2P N2N
XA VDD VSS VBP N1N N1P N2P N2N RAILA resonator_integrator
XB VDD VSS VBP N2P N2N N1P N1N RAILB resonator_integrator
.ends resonator
"""

FLAT = {
    "integrator A rail source": "X3 VDD VBP raila VDD sg13_lv_pmos w=8u l=0.5u m=100",
    "integrator A main NMOS":   "X9 VSS N1N N2P VSS sg13_lv_nmos w=3u l=0.5u m=16",
    "integrator A main PMOS":   "X5 N2P N1N raila raila sg13_lv_pmos w=5u l=0.25u m=24",
    "integrator A diode NMOS":  "X11 N2P N2P VSS VSS sg13_lv_nmos w=3u l=0.5u m=16",
    "integrator A diode PMOS":  "X8 raila N2P N2P raila sg13_lv_pmos w=5u l=0.25u m=24",
    "integrator A cross NMOS":  "X13 VSS N2P N2N VSS sg13_lv_nmos w=3.15u l=0.5u m=16",
    "integrator A cross PMOS":  "X35 N2N N2P raila raila sg13_lv_pmos w=5.25u l=0.25u m=24",
    "integrator B rail source": "X21 railb VBP VDD VDD sg13_lv_pmos w=8u l=0.5u m=100",
    "integrator B main NMOS":   "X30 N1P N2P VSS VSS sg13_lv_nmos w=3u l=0.5u m=16",
    "integrator B main PMOS":   "X26 railb N2P N1P railb sg13_lv_pmos w=5u l=0.25u m=24",
}


def flat(lines):
    return ".subckt resonator VDD VSS VBP N1P N1N N2P N2N\n" + "\n".join(lines) + "\n.ends resonator\n"


def test_schematic_keeps_the_integrator_paths():
    paths = operating_points.device_paths(SCHEMATIC)
    assert paths["integrator A rail source"] == "xres.xa.xms"
    assert paths["integrator B main PMOS"] == "xres.xb.xmp1"
    assert paths["gm_in NMOS"] == "xgm.xmn1"


def test_extraction_is_read_by_terminals_in_either_channel_order():
    paths = operating_points.device_paths(flat(FLAT.values()))
    for label, line in FLAT.items():
        assert paths[label] == "xres." + line.split()[0].lower()
    # diode and cross NMOS share their gate and differ only in the channel nets
    assert paths["integrator A diode NMOS"] == "xres.x11"
    assert paths["integrator A cross NMOS"] == "xres.x13"
    assert paths["gm_in rail source"] == "xgm.xms"


def test_missing_or_doubled_devices_fail():
    lines = [line for label, line in FLAT.items() if label != "integrator B rail source"]
    with pytest.raises(ValueError, match="B rail source"):
        operating_points.device_paths(flat(lines))
    with pytest.raises(ValueError, match="2 devices"):
        operating_points.device_paths(flat(list(FLAT.values()) + ["X99 N2P N1N VSS VSS sg13_lv_nmos w=3u l=0.5u"]))
    with pytest.raises(ValueError, match="no subcircuit resonator"):
        operating_points.device_paths(".subckt dac A B\n.ends dac\n")
