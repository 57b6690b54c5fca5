import re
import warnings

import pytest

from ucslices.char import ROOT, characterise, deck, hand, measure, run, standin, table, verilog
from ucslices.char.corners import corner
from ucslices.errors import UcslicesError

RATES = [1000, 2000, 3000]

GOOD = """\
self_cap_f = 6.3e-15
z_low_v = 0.90
z_high_v = 1.20
zn_low_v = 0.91
zn_high_v = 1.20
tail_a = 0.00012
delay_rise_s = 5.5e-11
delay_fall_s = 5.6e-11
load_charge_c = -6.0e-15
diff_pp_v_1000 = 0.58
diff_pp_v_2000 = 0.55
diff_pp_v_3000 = 0.40
"""

ROW = {
    "cell": "ucml_buf", "corner": "typ", "netlist": "stand-in",
    "swing_v": 0.29, "tail_ua": 112.6, "load_ff": 21.7, "self_ff": 6.3,
    "delay_rise_ps": 55.7, "delay_fall_ps": 57.2, "rate_gbps": 3.5,
    "vdd_v": 1.2, "temp_c": 25,
}


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


# printed measures

def test_printed_figures():
    row = measure.figures(GOOD, RATES, 0.3)
    assert row["swing_v"] == pytest.approx(0.29)
    assert row["tail_ua"] == pytest.approx(120)
    assert row["load_ff"] == pytest.approx(20)
    assert row["rate_gbps"] == 2


def test_missing_measure_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("delay_fall_s"))
    with pytest.raises(UcslicesError, match="delay_fall_s is missing"):
        measure.figures(text, RATES, 0.3)


@pytest.mark.parametrize("garbled", ["failed", "", "nan", "1.2.3", "inf"])
def test_garbled_measure_fails(garbled):
    with pytest.raises(UcslicesError, match="tail_a"):
        measure.figures(replaced(GOOD, "tail_a", garbled), RATES, 0.3)


def test_repeated_measure_fails():
    with pytest.raises(UcslicesError, match="printed 2 times"):
        measure.figures(GOOD + "tail_a = 0.0001\n", RATES, 0.3)


def test_missing_rate_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("diff_pp_v_3000"))
    with pytest.raises(UcslicesError, match="diff_pp_v_3000 is missing"):
        measure.figures(text, RATES, 0.3)


def test_negative_charge_is_no_load():
    with pytest.raises(UcslicesError, match="load charge"):
        measure.figures(replaced(GOOD, "load_charge_c", "6.0e-15"), RATES, 0.3)


@pytest.mark.parametrize("z_low, zn_low, expected", [(0.90, 0.92, 0.28), (0.92, 0.90, 0.28)])
def test_swing_is_the_smaller_side(z_low, zn_low, expected):
    text = replaced(replaced(GOOD, "z_low_v", z_low), "zn_low_v", zn_low)
    assert measure.figures(text, RATES, 0.3)["swing_v"] == pytest.approx(expected)


# rate search

def test_rate_just_below_reach_fails():
    full = 0.6
    limit = measure.REACH * full
    assert measure.highest_rate([(1000, 0.6), (2000, limit), (3000, 0.1)], full) == 2000
    assert measure.highest_rate([(1000, 0.6), (2000, limit * (1 - 1e-6)), (3000, 0.1)], full) == 1000


def test_rate_stops_at_first_miss():
    assert measure.highest_rate([(3000, 0.59), (1000, 0.59), (2000, 0.3)], 0.6) == 1000


def test_rate_missed_at_lowest_fails():
    with pytest.raises(UcslicesError, match="already at 1000"):
        measure.highest_rate([(1000, 0.5), (2000, 0.4)], 0.6)


def test_rate_reached_everywhere_fails():
    with pytest.raises(UcslicesError, match="every rate up to 2000"):
        measure.highest_rate([(1000, 0.6), (2000, 0.6)], 0.6)


# CML table

def test_table_round_trip(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [ROW])
    row = table.read(path)["ucml_buf"]
    assert row["delay_fall_ps"] == pytest.approx(57.2)
    assert row["netlist"] == "stand-in"


def test_table_missing_column_fails(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [ROW])
    lines = path.read_text().splitlines()
    index = lines[0].split(",").index("load_ff")
    cut = [",".join(part for i, part in enumerate(line.split(",")) if i != index) for line in lines]
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(UcslicesError, match="column load_ff is missing"):
        table.read(path)


@pytest.mark.parametrize("garbled", ["", "failed", "nan", "fast"])
def test_table_garbled_value_fails(tmp_path, garbled):
    path = table.write(tmp_path / "mcml_typ.csv", [ROW])
    header, values = path.read_text().splitlines()
    index = header.split(",").index("delay_rise_ps")
    parts = values.split(",")
    parts[index] = garbled
    path.write_text(f"{header}\n{','.join(parts)}\n")
    with pytest.raises(UcslicesError, match="delay_rise_ps"):
        table.read(path)


def test_table_short_row_fails(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [ROW])
    header, values = path.read_text().splitlines()
    path.write_text(f"{header}\n{values.rsplit(',', 1)[0]}\n")
    with pytest.raises(UcslicesError, match="fields"):
        table.read(path)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(UcslicesError, match="mcml_slow.csv"):
        table.read(tmp_path / "mcml_slow.csv")


@pytest.mark.parametrize("rise, fall, edge, value", [(50.0, 60.0, "fall", 60.0), (60.0, 50.0, "rise", 60.0)])
def test_slower_edge(rise, fall, edge, value):
    assert table.slower_edge(dict(ROW, delay_rise_ps=rise, delay_fall_ps=fall)) == (edge, value)


# deck and command

def test_deck_fills_every_placeholder(tmp_path):
    text = deck(corner("slow"), tmp_path / "n.spice")
    assert re.search(r"@[A-Z]+@", text) is None
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".param vdd = 1.08" in text


def test_deck_unknown_placeholder_fails(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text((ROOT / "benches" / "char_mcml.sp").read_text() + "* @WIDTH@\n")
    with pytest.raises(UcslicesError, match="@WIDTH@"):
        deck(corner("typ"), tmp_path / "n.spice", template)


def test_unknown_corner_fails():
    with pytest.raises(UcslicesError, match="nokit"):
        corner("nokit")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UcslicesError, match="missing.spice is missing"):
        run("typ", netlist=tmp_path / "missing.spice", build=tmp_path)


# Verilog

def test_verilog_delays():
    typ = dict(ROW, delay_rise_ps=55.5, delay_fall_ps=57.4)
    slow = dict(ROW, delay_rise_ps=60.49, delay_fall_ps=58.5)
    text = verilog.model("ucml_buf", {"typ": typ, "slow": slow})
    assert "(A +=> Z) = (56:56:60, 57:57:59);" in text
    assert "(A -=> ZN) = (57:57:59, 56:56:60);" in text
    assert text.splitlines()[0].startswith("// Generated by `python -m ucslices verilog`")


def test_verilog_needs_both_tables(tmp_path):
    table.write(tmp_path / "char" / "mcml_typ.csv", [ROW])
    with pytest.raises(UcslicesError, match="mcml_slow.csv"):
        verilog.write_all(tmp_path)


# hand calculation against one simulated point

def test_hand_calculation_typ(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ucml_buf.spice"
    if not netlist.is_file():
        netlist = standin.from_cdl(ROOT / "cells" / "ucml_buf.cdl", tmp_path / "ucml_buf.spice", "ucml_buf")
        warnings.warn("build/extracted/ucml_buf.spice is missing, ran on the CDL stand-in")

    row = characterise("typ", netlist, tmp_path)
    sums = hand.figures(row)
    _, delay = table.slower_edge(row)

    assert row["swing_v"] == pytest.approx(sums["swing_v"], rel=0.3)
    assert delay == pytest.approx(sums["delay_ps"], rel=0.3)
