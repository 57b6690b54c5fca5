from pathlib import Path

import pytest

from ucslices import headroom
from ucslices.errors import UcslicesError
from ucslices.headroom import Device, Row

NAMES = ["vbp_v", "i(vsup_a1)", "@n.xa1.x0.nsg13_lv_nmos[vdss]"]
OUTPUT = """Circuit: headroom
vbp_v = 0.142
i(vsup_a1) = 1.137462e-04
@n.xa1.x0.nsg13_lv_nmos[vdss] = 2.391620e-01
"""


def test_parse_reads_every_line():
    values = headroom.parse(OUTPUT, NAMES)
    assert values == {"vbp_v": 0.142, "i(vsup_a1)": pytest.approx(113.7462e-6),
                      "@n.xa1.x0.nsg13_lv_nmos[vdss]": pytest.approx(0.239162)}


def test_parse_missing_line_fails():
    with pytest.raises(UcslicesError, match=r"printed no i\(vsup_a1\)"):
        headroom.parse(OUTPUT.replace("i(vsup_a1) = 1.137462e-04\n", ""), NAMES)


@pytest.mark.parametrize("garbled", ["2.39l620e-01", "nan", "-inf"])
def test_parse_garbled_number_fails(garbled):
    with pytest.raises(UcslicesError, match="number"):
        headroom.parse(OUTPUT.replace("2.391620e-01", garbled), NAMES)


def row(role, vds, vdsat, steered=True, device="MN1"):
    return Row("ucml_xor2", "B=1 A=1", device, role, steered, vds, vdsat, 0.3, 0.5, 100.0)


@pytest.mark.parametrize("role, vds, vdsat, verdict", [
    ("pair", 0.3501, 0.25, "meets"), ("pair", 0.3499, 0.25, "misses"),
    ("tail", 0.3001, 0.25, "meets"), ("tail", 0.2999, 0.25, "misses"),
    ("switch", 0.0999, 0.25, "meets"), ("switch", 0.1001, 0.25, "misses"),
    ("switch", 0.09, 0.08, "misses"),
    ("load", 0.33, 0.43, "triode"), ("load", 0.44, 0.43, "saturated"),
])
def test_budget_just_either_side_of_each_limit(role, vds, vdsat, verdict):
    assert row(role, vds, vdsat).verdict() == verdict


def test_unsteered_branch_has_no_verdict_but_a_tail_always_has():
    assert row("pair", 0.2, 0.25, steered=False).verdict() == "-"
    assert row("tail", 0.2, 0.25, steered=False).verdict() == "misses"


@pytest.mark.parametrize("order", [0, 1])
def test_summary_picks_the_worst_in_either_order(order):
    pairs = [row("pair", 0.40, 0.25, device="MN1"), row("pair", 0.36, 0.25, device="MN2")]
    switches = [row("switch", 0.04, 0.25, device="MN5"), row("switch", 0.07, 0.25, device="MN6")]
    loads = [row("load", 0.31, 0.43, device="MP1"), row("load", 0.33, 0.43, device="MP2")]
    table = pairs + switches + loads
    if order:
        table.reverse()
    worst = headroom.summary(table)
    assert (worst["pair"].device, worst["switch"].device, worst["load"].device) == ("MN2", "MN6", "MP2")


def test_summary_leaves_out_unsteered_devices():
    table = [row("pair", 0.40, 0.25, device="MN1"), row("pair", 0.30, 0.25, steered=False, device="MN2")]
    assert headroom.summary(table)["pair"].device == "MN1"


def test_extracted_finger_without_a_schematic_device_fails():
    schematic = [Device("MN1", "sg13_lv_nmos", "ZN", "A", "T")]
    extracted = [Device("X0", "sg13_lv_nmos", "t", "A", "zn"), Device("X1", "sg13_lv_nmos", "t", "AN", "z")]
    with pytest.raises(UcslicesError, match="X1"):
        headroom.match(extracted, schematic)


def test_fingers_either_way_round_match_their_device():
    schematic = [Device("MN1", "sg13_lv_nmos", "ZN", "A", "T")]
    extracted = [Device("X0", "sg13_lv_nmos", "t", "A", "zn"), Device("X1", "sg13_lv_nmos", "ZN", "A", "t")]
    assert headroom.match(extracted, schematic) == {"X0": "MN1", "X1": "MN1"}


def test_states_cover_every_control_setting_with_both_data_levels():
    found = headroom.states(headroom.CELLS["ucml_dly"])
    assert len(found) == 8
    labels = [label for label, _, _ in found]
    assert "FAST=0 SLOW=1 A=0" in labels
    nodes = dict((label, nodes) for label, _, nodes in found)["FAST=0 SLOW=1 A=0"]
    assert nodes == {"A": "LOW", "AN": "HIGH", "FAST": "ZERO", "FASTN": "HIGH", "SLOW": "HIGH", "SLOWN": "ZERO"}


def test_roles_of_ucml_xor2():
    _, schematic = headroom.subckt(Path(__file__).resolve().parents[1] / "cells" / "ucml_xor2.cdl")
    roles = headroom.roles(schematic, headroom.CELLS["ucml_xor2"])
    assert roles == {"MN1": "pair", "MN2": "pair", "MN3": "pair", "MN4": "pair", "MN5": "switch",
                     "MN6": "switch", "MN7": "tail", "MP1": "load", "MP2": "load"}


def test_hand_check_catches_a_vdsat_twice_the_overdrive():
    tail = Row("ucml_buf", "A=1", "MN3", "tail", True, 0.36, 0.44, 0.27, 0.49, 113.0)
    with pytest.raises(UcslicesError, match="times Vgs - Vth"):
        headroom.hand_check([tail])
