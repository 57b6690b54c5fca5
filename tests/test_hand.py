import math

import pytest

from ucslices.char import hand, schematic
from ucslices.errors import UcslicesError
from ucslices.__main__ import main

# The figures below are worked for a 0.30 V design swing, whatever the cells'
# own design point is.
@pytest.fixture(autouse=True)
def design_swing(monkeypatch):
    from ucslices.char import mcml
    monkeypatch.setattr(mcml, "SWING_V", 0.30)


# 50 uA times 2.4 gives 120 uA, so R = 0.30 V / 120 uA = 2.5 kOhm
DESIGN = hand.Design(
    cell="ucml_buf", pair_w_um=4.0, pair_l_um=0.13, pair_fingers=4, tail_w_um=4.0, tail_l_um=0.25,
    load_w_um=2.0, load_l_um=0.13, gate_w_um=4.0, gate_l_um=0.13, gates=3, wire_ff=2.0,
    iref_ua=50.0, mirror_w_um=4.0 / 2.4, mirror_l_um=0.25)

# 100 uA into 2.5 kOhm, 40 fF: 0.25 V and 69 ps by hand, edges of 147 ps and 294 ps
ROW = {"cell": "ucml_buf", "corner": "typ", "netlist": "n.spice", "swing_v": 0.25, "tail_ua": 100.0,
       "load_ff": 26.0, "self_ff": 14.0, "delay_rise_ps": 69.0, "delay_fall_ps": 60.0,
       "z_rise_ps": 147.0, "z_fall_ps": 294.0, "zn_rise_ps": 147.0, "zn_fall_ps": 294.0,
       "stage_rate_gbps": 3.41, "chain_swing_v": 0.245, "steer_pct": 98.0, "eye_low_v": 0.49,
       "eye_rate_gbps": 3.24, "vdd_v": 1.2, "temp_c": 25.0}

CDL = """\
* ucml_buf: MCML buffer, Z = A, ZN = !A
.SUBCKT ucml_buf A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1 ZN A T VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=4
MN2 Z AN T VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=4
MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=4u l=250.00n ng=4
MP1 Z VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130.00n ng=4
MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130.00n ng=4
.ENDS
"""

DECK = """\
MCML characterisation of @CELL@ at @CORNER@
.param vdd = @VDD@
.param iref = 50u
.param wtail = 4u
.param ltail = 0.25u
Vdd VDD 0 {vdd}
Iref VDD VBN {iref}
XMmirror VBN VBN 0 0 sg13_lv_nmos w={wtail*50/120} l={ltail}
XMrtail RT VBN 0 0 sg13_lv_nmos w={wtail} l={ltail} ng=4
.control
let iref = 1
.endc
.end
"""


def write(tmp_path, cdl=CDL, deck=DECK, name="ucml_buf"):
    (tmp_path / f"{name}.cdl").write_text(cdl)
    (tmp_path / "deck.sp").write_text(deck)
    return tmp_path


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


# figures

def test_hand_figures():
    sums = hand.figures(ROW, DESIGN)
    assert sums["swing_v"] == pytest.approx(0.25)
    assert sums["thesis_swing_v"] == pytest.approx(0.125)
    assert sums["delay_ps"] == pytest.approx(69.0)
    assert sums["chain_swing_v"] == pytest.approx(0.245)
    assert sums["eye_low_v"] == pytest.approx(0.49)


def test_match_passes():
    report = hand.compare(ROW, DESIGN)
    assert report[0].startswith("ucml_buf: pair 4/0.13 um in 4 fingers")
    assert "delay_rise_ps = 69" in report[4]


@pytest.mark.parametrize("swing", [0.25 * 1.31, 0.25 * 0.69])
def test_swing_just_past_the_limit_fails(swing):
    with pytest.raises(UcslicesError, match="swing_v"):
        hand.compare(dict(ROW, swing_v=swing), DESIGN)


@pytest.mark.parametrize("swing", [0.25 * 1.29, 0.25 * 0.71])
def test_swing_just_inside_the_limit_passes(swing):
    hand.compare(dict(ROW, swing_v=swing), DESIGN)


@pytest.mark.parametrize("rise, fall", [(69 * 1.31, 60.0), (60.0, 69 * 1.31)])
def test_slower_edge_past_the_limit_fails_in_both_orders(rise, fall):
    with pytest.raises(UcslicesError, match="delay_(rise|fall)_ps"):
        hand.compare(dict(ROW, delay_rise_ps=rise, delay_fall_ps=fall), DESIGN)


def test_faster_edge_alone_cannot_pass():
    # a fast rise does not hide a fall twice the hand figure
    with pytest.raises(UcslicesError, match="delay_fall_ps"):
        hand.compare(dict(ROW, delay_rise_ps=69.0, delay_fall_ps=138.0), DESIGN)


def test_thesis_swing_is_a_factor_of_two_off():
    with pytest.raises(UcslicesError):
        hand.compare(dict(ROW, swing_v=0.125), DESIGN)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["hand", "--corner", "typ"]) != 0
    assert "mcml_typ.csv" in capsys.readouterr().err


FIGURES = ["tail_ua", "load_ff", "stage_rate_gbps", "z_rise_ps", "zn_rise_ps", "z_fall_ps", "zn_fall_ps",
           "chain_swing_v", "eye_low_v", "eye_rate_gbps"]


def hand_value(name):
    sums = hand.figures(ROW, DESIGN)
    return sums[name.replace("zn_", "").replace("z_", "")] if name.startswith("z") else sums[name]


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("factor, fails", [(1.31, True), (0.69, True), (1.29, False), (0.71, False),
                                           (2.0, True), (0.5, True)])
def test_other_figures_at_the_limit(name, factor, fails):
    row = dict(ROW, **{name: hand_value(name) * factor})
    if fails:
        with pytest.raises(UcslicesError, match=name):
            hand.compare(row, DESIGN)
    else:
        # figures that follow from this one are judged on their own
        try:
            hand.compare(row, DESIGN)
        except UcslicesError as error:
            assert name not in str(error)


@pytest.mark.parametrize("side", ["z", "zn"])
def test_swapped_edges_fail(side):
    row = dict(ROW, **{f"{side}_rise_ps": ROW[f"{side}_fall_ps"], f"{side}_fall_ps": ROW[f"{side}_rise_ps"]})
    with pytest.raises(UcslicesError, match=f"{side}_rise_ps"):
        hand.compare(row, DESIGN)


def test_chain_swing_follows_the_steered_share():
    # a chain that settles at 0.125 V with 50% of the tail steered matches
    row = dict(ROW, chain_swing_v=0.125, steer_pct=50.0, eye_low_v=0.25)
    hand.compare(row, DESIGN)
    with pytest.raises(UcslicesError, match="chain_swing_v"):
        hand.compare(dict(row, steer_pct=98.0), DESIGN)


def test_corner_without_load_figures_fails():
    with pytest.raises(UcslicesError, match="corner fast"):
        hand.figures(dict(ROW, corner="fast"), DESIGN)


def test_load_by_hand():
    # 15.4 fF/um2 over three 0.52 um2 gates, and the wire
    assert hand.figures(ROW, DESIGN)["load_ff"] == pytest.approx(3 * 15.41 * 0.52 + 2.0, rel=0.01)


def test_design_current_and_resistance():
    assert DESIGN.mirror_ratio == pytest.approx(2.4)
    assert DESIGN.tail_ua == pytest.approx(120)
    assert DESIGN.r_ohm == pytest.approx(2500)


# one-pole figures

def test_triode_edges_of_a_linear_load():
    # a load far from saturation is a resistor, 20% to 80% in ln 4 R C
    rise, fall = hand.triode_edges(40e-15, 100e-6, 1e-9)
    r_c = 0.3 / 100e-6 * 40e-15
    assert rise == pytest.approx(math.log(4) * r_c, rel=1e-3)
    assert fall == pytest.approx(math.log(4) * r_c, rel=1e-3)


def test_triode_edges_at_one_and_a_half_swing_of_overdrive():
    # beta sets the overdrive to 0.45 V; unit C Vsw / I = 120 ps
    rise, fall = hand.triode_edges(40e-15, 100e-6, 100e-6 / (0.3 * 0.3))
    assert rise == pytest.approx(2 / 3 * math.log(0.8 * 2.8 / (0.2 * 2.2)) * 120e-12)
    assert fall == pytest.approx(2 * math.log(0.8 * 1.2 / (0.2 * 1.8)) * 120e-12)


@pytest.mark.parametrize("beta, fails", [(100e-6 / (0.3 * 0.15) * (1 - 1e-9), False),
                                         (100e-6 / (0.3 * 0.15) * (1 + 1e-9), True)])
def test_load_leaving_triode_fails(beta, fails):
    # overdrive = I / (beta Vsw) + Vsw / 2 reaches Vsw at beta = I / (Vsw Vsw / 2)
    if fails:
        with pytest.raises(UcslicesError, match="leaves triode"):
            hand.triode_edges(40e-15, 100e-6, beta)
    else:
        assert hand.triode_edges(40e-15, 100e-6, beta)[1] > 0


def test_eye_rate_of_five_stages():
    # 1 / (2 sqrt(5) t_d)
    assert hand.eye_rate_gbps(72.2) == pytest.approx(1e3 / (2 * math.sqrt(5) * 72.2))


# the schematic and the fixture

def test_design_from_the_schematic(tmp_path):
    folder = write(tmp_path)
    design = hand.design("ucml_buf", cells=folder, deck=folder / "deck.sp")
    assert (design.pair_w_um, design.pair_l_um, design.pair_fingers) == pytest.approx((4, 0.13, 4))
    assert (design.tail_w_um, design.tail_l_um) == pytest.approx((4, 0.25))
    assert (design.load_w_um, design.load_l_um) == pytest.approx((2, 0.13))
    assert design.mirror_ratio == pytest.approx(2.4)
    assert design.r_ohm == pytest.approx(2500)


def test_design_of_a_second_drive_takes_the_gate_from_ucml_buf(tmp_path, monkeypatch):
    from ucslices.char import mcml

    monkeypatch.setitem(mcml.CELLS, "ucml_buf2", mcml.Mcml("ucml_buf2"))
    double = CDL.replace("ucml_buf", "ucml_buf2").replace("w=4u", "w=8u").replace("w=2u", "w=4u")
    write(tmp_path)
    write(tmp_path, cdl=double, name="ucml_buf2")
    design = hand.design("ucml_buf2", cells=tmp_path, deck=tmp_path / "deck.sp")
    assert (design.pair_w_um, design.gate_w_um, design.load_w_um) == pytest.approx((8, 4, 4))
    assert design.tail_ua == pytest.approx(240)


def test_fingers_and_multiplier_add_up(tmp_path):
    cdl = edited(CDL, "MN1 ZN A T VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=4",
                 "MN1 ZN A T VSS sg13_lv_nmos m=2 w=2u l=130.00n ng=2")
    pair = schematic.buffer(write(tmp_path, cdl=cdl) / "ucml_buf.cdl", "ucml_buf").pair
    assert (pair.w_um, pair.fingers) == pytest.approx((4, 4))


@pytest.mark.parametrize("old, new, match", [
    ("w=4u l=250.00n", "w=4q l=250.00n", r"ucml_buf.cdl:6: MN3 has w=4q, which is no size"),
    ("w=4u l=250.00n", "l=250.00n", r"ucml_buf.cdl:6: MN3 has no w"),
    ("w=4u l=250.00n", "w=4u w=4u l=250.00n", r"ucml_buf.cdl:6: w is given twice"),
    ("w=4u l=250.00n ng=4", "w=4u l=250.00n ng=2.5", r"ucml_buf.cdl:6: MN3 has ng=2.5, which is no count"),
    ("w=4u l=250.00n ng=4", "w=4u l=250.00n ng", r"ucml_buf.cdl:6: 'ng' is not a parameter"),
    ("MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=4u l=250.00n ng=4\n", "", r"0 tail devices"),
    ("MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=4u l=250.00n ng=4\n",
     "MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=4u l=250.00n ng=4\nMN4 T VBN VSS VSS sg13_lv_nmos w=4u l=250.00n ng=4\n",
     r"2 tail devices"),
    ("MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=2u", "MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=3u",
     r"ucml_buf.cdl:8: load devices .* MP1 and MP2 differ"),
    ("MN1 ZN A T VSS sg13_lv_nmos m=1 w=4u", "MN1 ZN AN T VSS sg13_lv_nmos m=1 w=4u", r"one on A and one on AN"),
    ("MP1 Z VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130.00n ng=4", "MP1 Z VBP VDD", r"ucml_buf.cdl:7: a transistor needs"),
    (".ENDS", "R1 Z ZN 1k\n.ENDS", r"ucml_buf.cdl:9: not a transistor"),
    (".SUBCKT ucml_buf A", ".SUBCKT ucml_bux A", r"0 .SUBCKT ucml_buf"),
])
def test_garbled_schematic_fails(tmp_path, old, new, match):
    folder = write(tmp_path, cdl=edited(CDL, old, new))
    with pytest.raises(UcslicesError, match=match):
        schematic.buffer(folder / "ucml_buf.cdl", "ucml_buf")


@pytest.mark.parametrize("first, second", [("w=4u", "w=5u"), ("w=5u", "w=4u")])
def test_unequal_pair_fails_in_both_orders(tmp_path, first, second):
    cdl = edited(CDL, "MN1 ZN A T VSS sg13_lv_nmos m=1 w=4u", f"MN1 ZN A T VSS sg13_lv_nmos m=1 {first}")
    cdl = edited(cdl, "MN2 Z AN T VSS sg13_lv_nmos m=1 w=4u", f"MN2 Z AN T VSS sg13_lv_nmos m=1 {second}")
    with pytest.raises(UcslicesError, match="pair devices .* MN1 and MN2 differ"):
        schematic.buffer(write(tmp_path, cdl=cdl) / "ucml_buf.cdl", "ucml_buf")


@pytest.mark.parametrize("first, second", [("w=2u", "w=3u"), ("w=3u", "w=2u")])
def test_unequal_loads_fail_in_both_orders(tmp_path, first, second):
    cdl = edited(CDL, "MP1 Z VBP VDD VDD sg13_lv_pmos m=1 w=2u", f"MP1 Z VBP VDD VDD sg13_lv_pmos m=1 {first}")
    cdl = edited(cdl, "MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=2u", f"MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 {second}")
    with pytest.raises(UcslicesError, match="load devices .* MP1 and MP2 differ"):
        schematic.buffer(write(tmp_path, cdl=cdl) / "ucml_buf.cdl", "ucml_buf")


def test_repeated_subcircuit_fails(tmp_path):
    with pytest.raises(UcslicesError, match="2 .SUBCKT ucml_buf"):
        schematic.buffer(write(tmp_path, cdl=CDL + CDL) / "ucml_buf.cdl", "ucml_buf")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(UcslicesError, match="ucml_buf.cdl: cannot read schematic"):
        hand.design("ucml_buf", cells=tmp_path, deck=tmp_path / "deck.sp")


def test_continued_device_line(tmp_path):
    cdl = edited(CDL, "MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=4u l=250.00n ng=4",
                 "MN3 T VBN VSS VSS sg13_lv_nmos m=1\n+ w=4u l=250.00n ng=4")
    assert schematic.buffer(write(tmp_path, cdl=cdl) / "ucml_buf.cdl", "ucml_buf").tail.w_um == pytest.approx(4)


def test_mirror_from_the_deck(tmp_path):
    mirror = schematic.mirror(write(tmp_path) / "deck.sp")
    assert (mirror.iref_ua, mirror.w_um, mirror.l_um) == pytest.approx((50, 4 * 50 / 120, 0.25))


def test_mirror_of_the_char_deck():
    mirror = schematic.mirror(hand.DECK)
    assert mirror.iref_ua > 0 and mirror.w_um > 0 and mirror.l_um > 0


@pytest.mark.parametrize("old, new, match", [
    ("Iref VDD VBN {iref}\n", "", "0 current sources into VBN"),
    ("Iref VDD VBN {iref}\n", "Iref VDD VBN {iref}\nIref2 VDD VBN 1u\n", "2 current sources into VBN"),
    ("XMmirror VBN VBN 0 0", "XMmirror VBN VBX 0 0", "0 diode devices on VBN"),
    ("XMrtail RT VBN", "XMrtail VBN VBN", "2 diode devices on VBN"),
    ("{wtail*50/120}", "{wtail*50/}", r"deck.sp:8: cannot read 'wtail\*50/'"),
    ("{wtail*50/120}", "{wtail*50/0}", r"deck.sp:8: cannot read"),
    ("{wtail*50/120}", "{wtail**2}", r"deck.sp:8: cannot read"),
    ("{wtail*50/120}", "{wide*50/120}", r"deck.sp:8: parameter wide is not set"),
    ("{iref}", "{5x}", r"deck.sp:7: cannot read"),
    (".param ltail = 0.25u", ".param ltail = 0.25u\n.param iref = 60u", r"deck.sp:6: parameter iref is set twice"),
    (".param ltail = 0.25u", ".param ltail = {ltail}", r"parameter ltail refers to itself"),
    (".param iref = 50u", ".param iref 50u", r"deck.sp:3: cannot read"),
    ("l={ltail}", "", r"XMmirror has no l"),
    ("{iref}", "-50u", r"is no current mirror"),
])
def test_garbled_fixture_fails(tmp_path, old, new, match):
    folder = write(tmp_path, deck=edited(DECK, old, new))
    with pytest.raises(UcslicesError, match=match):
        schematic.mirror(folder / "deck.sp")


@pytest.mark.parametrize("text, expected", [
    ("50u", 50e-6), ("1.6667u", 1.6667e-6), ("130.00n", 130e-9), ("2f", 2e-15), ("1e-6", 1e-6), ("4meg", 4e6),
    ("-2", -2.0), ("4q", None), ("", None), ("u", None),
])
def test_spice_numbers(text, expected):
    if expected is None:
        assert schematic.value(text) is None
    else:
        assert schematic.value(text) == pytest.approx(expected)


def test_expression_of_parameters():
    parameters = {"wtail": "4u", "share": "{wtail / 2u}"}
    assert schematic.evaluate("{(wtail + 2u) * share - 1u}", parameters, "here") == pytest.approx(11e-6)
