# ==============================================================================
# test_layout.py : capacitor array placement and netlist reading
# ==============================================================================
from pathlib import Path

import pytest

from layout import merge, netlist, placement
from layout.rows import Row, alternate, folded, paired

PAIRS = [["N1P", "N1N"], ["N2P", "N2N"]]
NETS = [net for pair in PAIRS for net in pair]


def test_even_weights_share_the_array_centre():
    slots = placement.grid(PAIRS, [1, 2, 4, 8])
    rows = max(slot.row for slot in slots) + 1
    columns = max(slot.column for slot in slots) + 1
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for net in NETS:
        for bit in (1, 2, 3):
            assert placement.centroid(slots, net, bit) == pytest.approx(centre)


def test_every_unit_placed_once():
    weights = [1, 2, 4]
    slots = placement.grid(PAIRS, weights)
    for net in NETS:
        for bit, weight in enumerate(weights):
            assert sum(slot.net == net and slot.bit == bit for slot in slots) == weight
    spares = [slot for slot in slots if slot.net and slot.bit is None]
    assert len(spares) == len(NETS)


def test_folded_rows_keep_the_centre():
    slots = placement.grid(PAIRS, [1, 2, 4, 8, 16], rows=2)
    rows = max(slot.row for slot in slots) + 1
    columns = max(slot.column for slot in slots) + 1
    assert (rows, columns) == (4 * len(NETS) + 3 + 2, 8 + 2)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for net in NETS:
        for bit in range(1, 5):
            assert placement.centroid(slots, net, bit) == pytest.approx(centre)
        assert placement.centroid(slots, net, 0) != pytest.approx(centre)


def test_lone_unit_faces_a_spare():
    upper, lower = placement.fold([1, 2, 4], 4)
    assert upper[0][3] == 0 and lower[0][0] is None
    for column in range(3):
        assert upper[0][column] == lower[0][3 - column]


def test_squarest_folds_a_long_array():
    weights = [2 ** bit for bit in range(9)]
    assert placement.squarest(PAIRS, weights, 4.2, 4.2) > 1
    assert placement.squarest(PAIRS, [1, 2], 4.2, 4.2) == 1


def test_dummy_ring_round_the_data_rows():
    slots = placement.grid(PAIRS, [1, 2, 4])
    rows = max(slot.row for slot in slots) + 1
    columns = max(slot.column for slot in slots) + 1
    assert rows == 2 * len(NETS) + 3 + 2 and columns == 4 + 2
    edge = [slot for slot in slots if slot.row in (0, rows - 1) or slot.column in (0, columns - 1)]
    assert all(slot.net == "" and slot.bit is None for slot in edge)


def test_pairs_never_share_a_row_edge():
    pair_of = {net: at for at, pair in enumerate(PAIRS) for net in pair}
    slots = placement.grid(PAIRS, [1, 2, 4, 8], rows=2)
    net_of = {slot.row: slot.net for slot in slots if slot.column == 1}
    for row in range(max(net_of)):
        above, below = net_of[row], net_of[row + 1]
        if above and below:
            assert pair_of[above] == pair_of[below]


def test_nets_mirror_about_the_centre_row():
    slots = placement.grid(PAIRS, [1, 2, 4])
    rows = max(slot.row for slot in slots) + 1
    net_of = {slot.row: slot.net for slot in slots if slot.bit is not None}
    for row, net in net_of.items():
        assert net_of[rows - 1 - row] == net


def test_refuses_a_grid_too_small():
    with pytest.raises(ValueError):
        placement.fold([1, 2, 4], 3)
    with pytest.raises(ValueError):
        placement.fold([1, 2, 4, 8], 3, rows=2)
    assert placement.columns_needed([1, 2, 4]) == 4
    assert placement.columns_needed([1, 2, 4, 8]) == 8
    assert placement.columns_needed([1, 2, 4, 8], rows=2) == 4


def test_refuses_garbled_weights():
    with pytest.raises(ValueError):
        placement.fold([1, 3, 4], 8)
    with pytest.raises(ValueError):
        placement.fold([0, 2], 4)
    with pytest.raises(ValueError):
        placement.centroid(placement.grid(PAIRS, [1, 2]), "N1P", 5)


# ------------------------------------------------------------------------------
# Sizes and weights from the netlist
# ------------------------------------------------------------------------------
FBIT = """
.subckt resonator_fbit VSS F NP NN weight=1
XCP    NP   SP   cap_cmim w=2.47u l=2.47u m={weight}
XCN    NN   SN   cap_cmim w=2.47u l=2.47u m={weight}
XMSP   SP   F    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u m={weight} ; switch
XMSN   SN   F    VSS  VSS  sg13_lv_nmos w=1.2u  l=0.13u m={weight}
.ends resonator_fbit
"""

INTEGRATOR = """
.subckt resonator_integrator VDD VSS VBP INA INB OUTA OUTB RAIL
XMS    RAIL VBP  VDD  VDD  sg13_lv_pmos w=8u    l=0.5u  m=100
XMN1   OUTA INA  VSS  VSS  sg13_lv_nmos w=48u   l=0.5u  ng=16 ; main
XCR    RAIL VSS  cap_cmim w=20u l=20u
.ends resonator_integrator
"""


def resonator(lines):
    return FBIT + ".subckt resonator VSS F0 F1 N1P N1N N2P N2N\n+ Q0\n" + "\n".join(lines) + "\n.ends\n"


def test_device_sizes_known_answer():
    found = {device.name: device for device in netlist.devices(INTEGRATOR, "resonator_integrator")}
    assert (found["XMS"].w, found["XMS"].fingers, found["XMS"].finger_w) == (800.0, 100, 8.0)
    assert (found["XMN1"].w, found["XMN1"].fingers, found["XMN1"].finger_w) == (48.0, 16, 3.0)
    assert found["XMN1"].nodes == ("OUTA", "INA", "VSS", "VSS") and found["XCR"].w == 20.0


def test_weight_scales_the_bit():
    one, four = (netlist.devices(FBIT, "resonator_fbit", weight=weight) for weight in (1, 4))
    assert [device.fingers for device in four] == [4] * 4
    assert four[2].w == pytest.approx(4 * one[2].w)
    with pytest.raises(ValueError, match="weight"):
        netlist.devices(FBIT, "resonator_fbit")


def test_unit_sizes_known_answer():
    assert netlist.fbit_unit(FBIT) == {"cap": 2.47, "switch_w": 1.2, "switch_l": 0.13}


def test_unit_that_drifts_is_refused():
    with pytest.raises(ValueError, match="differ"):
        netlist.fbit_unit(FBIT.replace("XMSN   SN   F    VSS  VSS  sg13_lv_nmos w=1.2u", "XMSN   SN   F    VSS  VSS  sg13_lv_nmos w=2.4u"))
    with pytest.raises(ValueError, match="square"):
        netlist.fbit_unit(FBIT.replace("XCN    NN   SN   cap_cmim w=2.47u", "XCN    NN   SN   cap_cmim w=3u"))
    with pytest.raises(ValueError):
        netlist.devices(FBIT, "resonator_funit")


def test_weights_in_bit_order():
    text = resonator(["XF11 VSS F1 N1P N1N resonator_fbit weight=2", "XF10 VSS F0 N1P N1N resonator_fbit weight=1",
                      "XF21 VSS F1 N2P N2N resonator_fbit weight=2", "XF20 VSS F0 N2P N2N resonator_fbit weight=1"])
    assert netlist.code_weights(text, "resonator_fbit", "F") == [1, 2]


def test_garbled_weights_are_refused():
    pairs = ["XF10 VSS F0 N1P N1N resonator_fbit weight=1", "XF20 VSS F0 N2P N2N resonator_fbit weight=1"]
    for lines in ([pairs[0], pairs[1].replace("weight=1", "weight=2")],
                  [line.replace("F0", "F1") for line in pairs],
                  [line.replace("F0", "FX") for line in pairs]):
        with pytest.raises(ValueError):
            netlist.code_weights(resonator(lines), "resonator_fbit", "F")


def test_units_view_splits_the_bit():
    view = netlist.units_view(FBIT)
    units = netlist.devices(view, "resonator_funit")
    assert [device.fingers for device in units] == [1] * 4
    assert netlist.instances(view, "resonator_fbit", "resonator_funit") == [(["VSS", "F", "NP", "NN"], 1)]
    assert "m={weight}" in netlist.subcircuit(view, "resonator_fbit")[1]
    assert netlist.units_view(view) == view
    assert netlist.fbit_unit(view) == netlist.fbit_unit(FBIT)
    with pytest.raises(ValueError):
        netlist.units_view(FBIT.replace("m={weight}", "m=1"))


def test_project_netlist_reads():
    text = (Path(__file__).resolve().parent.parent / "netlist/resonator.spice").read_text()
    weights = netlist.code_weights(text, "resonator_fbit", "F")
    assert weights == [2 ** bit for bit in range(len(weights))]
    assert netlist.fbit_unit(netlist.units_view(text))["cap"] > 1.14
    assert len(netlist.devices(text, "resonator_integrator")) >= 13


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------
def test_alternate_ends_on_source():
    strips, gates = alternate("VSS", "OUT", "IN", 4)
    assert strips == ["VSS", "OUT", "VSS", "OUT", "VSS"] and gates == ["IN"] * 4
    assert alternate("S", "D", "G", 1) == (["S", "D"], ["G"])


def test_paired_shares_one_centroid():
    strips, gates = paired(("VSS", "A", "GA"), ("VSS", "B", "GB"), 8)
    assert len(gates) == 16 and strips[::2] == ["VSS"] * 9
    centre = {net: sum(k for k, one in enumerate(gates) if one == net) / gates.count(net) for net in ("GA", "GB")}
    assert centre["GA"] == centre["GB"] and gates.count("GA") == 8
    assert paired(("S", "A", "GA"), ("S", "B", "GB"), 1) == (["A", "S", "B"], ["GA", "GB"])


def test_paired_refuses_a_mismatch():
    with pytest.raises(ValueError):
        paired(("VSS", "A", "GA"), ("FOOT", "B", "GB"), 4)
    with pytest.raises(ValueError):
        paired(("VSS", "A", "GA"), ("VSS", "B", "GB"), 3)


def test_folded_cuts_at_sources():
    strips, gates = alternate("VDD", "RAIL", "VBP", 100)
    pieces = folded(strips, gates, 20)
    assert [len(piece_gates) for _, piece_gates in pieces] == [20] * 5
    assert all(piece[0] == piece[-1] == "VDD" for piece, _ in pieces)
    assert [len(piece_gates) for _, piece_gates in folded(*alternate("S", "D", "G", 6), 3)] == [2, 2, 2]
    with pytest.raises(ValueError):
        folded(["A", "S", "B"], ["GA", "GB"], 1)
    with pytest.raises(ValueError):
        Row("n", 1.0, 0.13, ["S", "D"], ["G", "G"], "VSS")


# ------------------------------------------------------------------------------
# Merging the extraction
# ------------------------------------------------------------------------------
EXTRACTED = """* cell, extracted by Magic
.subckt cell D G S B P F
X0 D G S B sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.25u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.6p pd=3u as=0.2p ps=1u w=1u l=0.25u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.25u pre_layout=0
X3 B B cap_cmim l=2.47u w=2.47u
X4 P u1 cap_cmim l=2.47u w=2.47u
X5 u1 F B B sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=1.2u l=0.13u pre_layout=0
X6 P u2 cap_cmim l=2.47u w=2.47u
X7 B F u2 B sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=1.2u l=0.13u pre_layout=0
Cw0 u1 B 2e-15
Cw1 u2 B 4e-15
Cw2 u1 P 1e-15
Cw3 D G 5e-16
Cw4 u2 D 4e-16
.ends cell
""".splitlines()


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def test_parallel_fingers_merge_with_their_areas():
    found = device_lines(merge.merged(EXTRACTED[:5] + EXTRACTED[-1:]))
    assert len(found) == 2
    one = dict(word.split("=") for word in found[0].split() if "=" in word)
    assert found[0].split()[1:5] == ["D", "G", "S", "B"] and one["m"] == "2"
    assert merge.number(one["ad"]) == pytest.approx(0.3e-12) and merge.number(one["as"]) == pytest.approx(0.5e-12)
    assert "w=2u" in found[1] and found[1].endswith("m=1")


def test_shorted_dummy_is_dropped():
    assert not any("cap_cmim" in line for line in device_lines(merge.merged(EXTRACTED[:2] + [EXTRACTED[5], EXTRACTED[-1]])))


def test_units_fold_into_one_instance():
    kinds, top = merge.folded_units(EXTRACTED)
    assert [line for line in top if line.startswith("XU")] == ["XU0 P F B B D unit0 m=2"]
    assert not any(line.startswith(("X4", "X5", "X6", "X7", "Cw0", "Cw1", "Cw2", "Cw4")) for line in top)
    assert any(line.startswith("Cw3") for line in top)
    assert top[:2] == EXTRACTED[:2] and all(line in top for line in EXTRACTED[2:6])
    wiring = {line.split()[0]: float(line.split()[3]) for line in kinds if line.startswith("C")}
    assert wiring["CS"] == pytest.approx(3e-15) and wiring["CP"] == pytest.approx(0.5e-15)
    assert wiring["CN0"] == pytest.approx(0.2e-15)
    assert kinds[0] == ".subckt unit0 P G S B N0" and any(line.startswith("XM U G S B") for line in kinds)


def test_garbled_extraction_is_refused():
    with pytest.raises(ValueError):
        merge.merged([EXTRACTED[0], EXTRACTED[2]])
    with pytest.raises(ValueError):
        merge.merged(EXTRACTED[:2] + [EXTRACTED[2] + " m=3", EXTRACTED[-1]])
    with pytest.raises(ValueError):
        merge.folded_units(EXTRACTED[2:5])
    with pytest.raises(ValueError):
        merge.number("0.2q")
