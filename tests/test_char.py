import math
import subprocess
import re
import warnings

import pytest

from ucslices.char import (ROOT, characterise, deck, eye, eye_rates, hand, mcml, measure, run, standin, table,
                           unswapped, verilog)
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
z_rise_s = 9.0e-11
z_fall_s = 1.8e-10
zn_rise_s = 1.1e-10
zn_fall_s = 2.4e-10
diff_pp_v_1000 = 0.58
diff_pp_v_2000 = 0.55
diff_pp_v_3000 = 0.40
"""

CHAIN = """\
chain_points = 2
chain_z_low_v = 0.91
chain_z_high_v = 1.20
chain_zn_low_v = 0.905
chain_zn_high_v = 1.20
steer_hold_z_a = 5.88e-05
steer_hold_zn_a = -5.88e-05
steer_off_z_a = 6.0e-05
steer_off_zn_a = 6.0e-05
"""

# the loads carry 60 uA each, and the pair 118.8 uA and 1.2 uA of 120 uA
STEER = {"hold_z": 58.8e-6, "hold_zn": -58.8e-6, "off_z": 60e-6, "off_zn": 60e-6}

ROW = {
    "cell": "ucml_buf", "mode": "-", "corner": "typ", "netlist": "stand-in",
    "swing_v": 0.29, "tail_ua": 112.6, "load_ff": 21.7, "self_ff": 6.3,
    "delay_rise_ps": 55.7, "delay_fall_ps": 57.2,
    "z_rise_ps": 90.0, "z_fall_ps": 180.0, "zn_rise_ps": 110.0, "zn_fall_ps": 240.0,
    "stage_rate_gbps": 3.5, "chain_swing_v": 0.288, "steer_pct": 98.2, "eye_low_v": 0.56, "eye_rate_gbps": 2.88,
    "vdd_v": 1.2, "temp_c": 25,
}

UCML_BUF = mcml.cell("ucml_buf")


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


# printed measures

def test_printed_figures():
    row = measure.figures(GOOD, RATES, 0.3)
    assert row["swing_v"] == pytest.approx(0.29)
    assert row["tail_ua"] == pytest.approx(120)
    assert row["load_ff"] == pytest.approx(20)
    # 0.55 V at 2 Gb/s and 0.40 V at 3 Gb/s against 90% of 0.59 V
    assert row["stage_rate_gbps"] == pytest.approx(2 + (0.55 - 0.531) / 0.15)
    assert (row["z_rise_ps"], row["z_fall_ps"]) == pytest.approx((90, 180))
    assert (row["zn_rise_ps"], row["zn_fall_ps"]) == pytest.approx((110, 240))


@pytest.mark.parametrize("name", ["delay_fall_s", "zn_rise_s", "z_fall_s"])
def test_missing_measure_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(UcslicesError, match=f"{name} is missing"):
        measure.figures(text, RATES, 0.3)


@pytest.mark.parametrize("garbled", ["failed", "", "nan", "1.2.3", "inf"])
@pytest.mark.parametrize("name", ["tail_a", "z_rise_s"])
def test_garbled_measure_fails(name, garbled):
    with pytest.raises(UcslicesError, match=name):
        measure.figures(replaced(GOOD, name, garbled), RATES, 0.3)


@pytest.mark.parametrize("line", ["tail_a = 0.0001", "zn_fall_s = 2e-10", "diff_pp_v_3000 = 0.4"])
def test_repeated_measure_fails(line):
    with pytest.raises(UcslicesError, match="printed 2 times"):
        measure.figures(GOOD + line + "\n", RATES, 0.3)


def test_missing_rate_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("diff_pp_v_2000"))
    with pytest.raises(UcslicesError, match="diff_pp_v_2000 is missing"):
        measure.figures(text, RATES, 0.3)


def test_rates_after_the_first_miss_are_not_printed():
    # the deck stops at 2000, the first rate below 90% of 0.59 V
    text = replaced(GOOD, "diff_pp_v_2000", 0.5)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("diff_pp_v_3000"))
    assert measure.figures(text, RATES, 0.3)["stage_rate_gbps"] == pytest.approx(1 + (0.58 - 0.531) / 0.08)


def test_rate_printed_after_a_miss_fails():
    with pytest.raises(UcslicesError, match="diff_pp_v_3000 is printed although 2000"):
        measure.figures(replaced(GOOD, "diff_pp_v_2000", 0.5), RATES, 0.3)


def test_negative_charge_is_no_load():
    with pytest.raises(UcslicesError, match="load charge"):
        measure.figures(replaced(GOOD, "load_charge_c", "6.0e-15"), RATES, 0.3)


@pytest.mark.parametrize("name, what", [("z_rise_s", "rise time of Z"), ("zn_fall_s", "fall time of ZN")])
def test_edge_of_no_length_fails(name, what):
    assert measure.figures(replaced(GOOD, name, "1e-15"), RATES, 0.3)
    with pytest.raises(UcslicesError, match=what):
        measure.figures(replaced(GOOD, name, "0"), RATES, 0.3)


@pytest.mark.parametrize("z_low, zn_low, expected", [(0.90, 0.92, 0.28), (0.92, 0.90, 0.28)])
def test_swing_is_the_smaller_side(z_low, zn_low, expected):
    text = replaced(replaced(GOOD, "z_low_v", z_low), "zn_low_v", zn_low)
    assert measure.figures(text, RATES, 0.3)["swing_v"] == pytest.approx(expected)


# rate search

def test_rate_just_below_reach_fails():
    full = 0.6
    limit = measure.REACH * full
    # a rate at the limit still reaches, so the crossing lies past it
    assert measure.highest_rate([(1000, 0.6), (2000, limit), (3000, 0.1)], full) == 2000
    below = measure.highest_rate([(1000, 0.6), (2000, limit * (1 - 1e-6)), (3000, 0.1)], full)
    assert 1999 < below < 2000


def test_rate_stops_at_first_miss():
    # the crossing between 1000 and 2000, never past the miss at 2000
    assert measure.highest_rate([(3000, 0.59), (1000, 0.59), (2000, 0.3)], 0.6) == pytest.approx(
        1000 + 1000 * (0.59 - 0.54) / (0.59 - 0.3))


def test_rate_interpolation_against_hand():
    # 0.60 V at 1 Gb/s falling to 0.50 V at 2 Gb/s crosses 0.54 V at 1.6 Gb/s
    assert measure.highest_rate([(1000, 0.60), (2000, 0.50)], 0.6) == pytest.approx(1600)


def test_rate_missed_at_lowest_fails():
    with pytest.raises(UcslicesError, match="already at 1000"):
        measure.highest_rate([(1000, 0.5), (2000, 0.4)], 0.6)


def test_rate_reached_everywhere_fails():
    with pytest.raises(UcslicesError, match="every rate up to 2000"):
        measure.highest_rate([(1000, 0.6), (2000, 0.6)], 0.6)


# chain

def square(bits, ui, lag, high=0.29, points=20):
    """A differential waveform that follows bits between +high and -high, lag behind them."""
    times, values = [0.0], [high if bits[0] else -high]
    for index, bit in enumerate(bits):
        for step in range(1, points + 1):
            times.append(index * ui + lag + step * ui / points)
            values.append(high if bit else -high)
    return times, values


def write_wave(path, times, values):
    lines = [" time            dout           "]
    lines += [f" {time:.8e} {value:.8e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")


def chain_folder(tmp_path, rates, spoil=None):
    bits = eye.pattern()
    for rate in rates:
        ui = 1e-6 / rate
        high = 0.29 * min(1.0, 1500 / rate)
        times, values = square(bits, ui, 0.37e-9, high)
        if spoil == rate:
            values = [-value for value in values]
        write_wave(tmp_path / f"eye_{rate}", times, values)
    return tmp_path


def test_chain_figures(tmp_path):
    rates = [1000, 2000, 3000, 4000]
    row = measure.chain_figures(CHAIN, chain_folder(tmp_path, rates), rates)
    assert row["chain_swing_v"] == pytest.approx(0.29)
    assert row["steer_pct"] == pytest.approx(98)
    assert row["eye_low_v"] == pytest.approx(0.58)
    # the opening falls from 0.435 V at 2000 to 0.29 V at 3000 through half of 0.585 V
    expected = 2000 + 1000 * (0.435 - 0.585 / 2) / (0.435 - 0.29)
    assert row["eye_rate_gbps"] == pytest.approx(expected / 1000, rel=1e-6)


@pytest.mark.parametrize("z_low, zn_low", [(0.91, 0.92), (0.92, 0.91)])
def test_chain_swing_is_the_smaller_side(tmp_path, z_low, zn_low):
    text = replaced(replaced(CHAIN, "chain_z_low_v", z_low), "chain_zn_low_v", zn_low)
    rates = [1000, 2000, 3000, 4000]
    assert measure.chain_figures(text, chain_folder(tmp_path, rates), rates)["chain_swing_v"] == pytest.approx(0.28)


@pytest.mark.parametrize("name", ["chain_zn_high_v", "chain_points", "steer_hold_z_a", "steer_hold_zn_a",
                                  "steer_off_z_a", "steer_off_zn_a"])
def test_chain_missing_measure_fails(tmp_path, name):
    text = "\n".join(line for line in CHAIN.splitlines() if not line.startswith(name))
    with pytest.raises(UcslicesError, match=f"{name} is missing"):
        measure.chain_figures(text, tmp_path, [1000])


@pytest.mark.parametrize("garbled", ["failed", "", "nan"])
@pytest.mark.parametrize("name", ["steer_hold_z_a", "steer_hold_zn_a", "steer_off_z_a", "steer_off_zn_a"])
def test_chain_garbled_measure_fails(tmp_path, name, garbled):
    with pytest.raises(UcslicesError, match=name):
        measure.chain_figures(replaced(CHAIN, name, garbled), tmp_path, [1000])


def test_chain_repeated_measure_fails(tmp_path):
    with pytest.raises(UcslicesError, match="printed 2 times"):
        measure.chain_figures(CHAIN + "chain_z_low_v = 0.9\n", tmp_path, [1000])


@pytest.mark.parametrize("points", [1, 3])
def test_chain_sweep_of_other_than_two_levels_fails(tmp_path, points):
    with pytest.raises(UcslicesError, match="two levels"):
        measure.chain_figures(replaced(CHAIN, "chain_points", points), tmp_path, [1000])


def test_steered_share():
    assert measure.steered_share(**STEER) == pytest.approx(0.98)


def test_steered_share_ignores_what_the_loads_carry():
    # 10 uA more in every load, as another stage's loads would not change the branches
    more = {name: value + 10e-6 for name, value in STEER.items()}
    assert measure.steered_share(**more) == pytest.approx(0.98)


@pytest.mark.parametrize("pair_z, fails", [(0.0, False), (-1e-9, True), (60e-6, True), (59.9e-6, False)])
def test_steered_share_limits(pair_z, fails):
    # 120 uA in the branches, pair_z of it into Z: all of it steered, just past, none, nearly none
    currents = dict(STEER, hold_z=60e-6 - pair_z, hold_zn=60e-6 - (120e-6 - pair_z))
    if fails:
        with pytest.raises(UcslicesError, match="steered share"):
            measure.steered_share(**currents)
    else:
        assert measure.steered_share(**currents) == pytest.approx((120e-6 - 2 * pair_z) / 120e-6)


@pytest.mark.parametrize("branches, fails", [(1e-9, False), (0.0, True), (-1e-6, True)])
def test_steered_share_needs_current_in_the_branches(branches, fails):
    currents = dict(STEER, hold_z=60e-6, hold_zn=60e-6 - branches)
    if fails:
        with pytest.raises(UcslicesError, match="current into the held outputs"):
            measure.steered_share(**currents)
    else:
        assert measure.steered_share(**currents) == pytest.approx(1.0)


def test_steered_share_in_the_chain_figures(tmp_path):
    rates = [1000, 2000, 3000, 4000]
    text = replaced(CHAIN, "steer_off_zn_a", 6.6e-05)
    # 126 uA in the branches, 117.6 uA of difference
    assert measure.chain_figures(text, chain_folder(tmp_path, rates), rates)["steer_pct"] == \
        pytest.approx(100 * 117.6 / 126)


def test_chain_without_swing_fails(tmp_path):
    with pytest.raises(UcslicesError, match="chain swing of ZN"):
        measure.chain_figures(replaced(CHAIN, "chain_zn_low_v", 1.20), tmp_path, [1000])


def test_low_rate_eye_whatever_the_order(tmp_path):
    rates = [4000, 3000, 1000, 2000]
    row = measure.chain_figures(CHAIN, chain_folder(tmp_path, rates), rates)
    assert row["eye_low_v"] == pytest.approx(0.58)


def test_chain_missing_waveform_fails(tmp_path):
    rates = [1000, 2000, 3000, 4000]
    folder = chain_folder(tmp_path, rates)
    (folder / "eye_3000").unlink()
    with pytest.raises(UcslicesError, match="eye_3000: cannot read"):
        measure.chain_figures(CHAIN, folder, rates)


def test_inverted_output_closes_the_eye(tmp_path):
    rates = [1000, 2000, 3000, 4000]
    with pytest.raises(UcslicesError, match="already at 1000"):
        measure.chain_figures(CHAIN, chain_folder(tmp_path, rates, spoil=1000), rates)


# PRBS7 and the eye

def test_prbs7_period():
    bits = eye.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(set(tuple(bits[i:i + 7]) for i in range(127 - 6))) == 121


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_seed_outside_seven_bits_fails(seed):
    with pytest.raises(UcslicesError, match="start state"):
        eye.prbs7(10, seed)


def test_prbs7_seed_fixes_the_pattern():
    assert eye.prbs7(10) == eye.prbs7(10, eye.SEED)
    assert eye.prbs7(10, 1) != eye.prbs7(10, eye.SEED)


def test_pattern_wraps_the_period():
    bits, period = eye.pattern(), eye.prbs7(eye.PERIOD)
    assert len(bits) == eye.BITS
    assert bits[:eye.LEAD_BITS] == period[-eye.LEAD_BITS:]
    assert bits[eye.LEAD_BITS:eye.LEAD_BITS + eye.PERIOD] == period


def test_pwl_has_one_line_per_edge():
    text = eye.pwl([0, 0, 1, 1, 0])
    assert text.splitlines() == [
        "+ 0 {vdd - vsw}",
        "+ {2 * ui} {vdd - vsw} {2 * ui + tedge} {vdd}",
        "+ {4 * ui} {vdd} {4 * ui + tedge} {vdd - vsw}",
    ]


def test_read_wave(tmp_path):
    write_wave(tmp_path / "eye_1000", [0.0, 1e-12, 2e-12], [0.1, 0.2, -0.3])
    assert eye.read_wave(tmp_path / "eye_1000") == ([0.0, 1e-12, 2e-12], [0.1, 0.2, -0.3])


@pytest.mark.parametrize("text, match", [
    ("", "header"),
    (" time v(s5)\n 0 0\n 1 1\n", "header"),
    (" time dout\n 0 0\n", "no waveform"),
    (" time dout\n 0 0\n 1e-12 nan\n", "not a number"),
    (" time dout\n 0 0\n 1e-12 x\n", "not a time and a value"),
    (" time dout\n 0 0\n 1e-12 0.1 0.2\n", "not a time and a value"),
    (" time dout\n 0 0\n 1e-12 0.1\n 1e-12 0.2\n", "does not increase"),
])
def test_garbled_wave_fails(tmp_path, text, match):
    (tmp_path / "eye").write_text(text)
    with pytest.raises(UcslicesError, match=match):
        eye.read_wave(tmp_path / "eye")


@pytest.mark.parametrize("lag", [0.0, 0.37e-9, 2.6e-9])
def test_opening_of_a_clean_eye_at_any_lag(lag):
    bits, ui = eye.pattern(), 1e-9 / 3
    times, values = square(bits, ui, lag)
    assert eye.opening(times, values, bits, ui) == pytest.approx(0.58)


def test_opening_of_an_inverted_eye_is_negative():
    bits, ui = eye.pattern(), 1e-9 / 3
    times, values = square(bits, ui, 0.2e-9)
    assert eye.opening(times, [-value for value in values], bits, ui) < 0


def test_opening_takes_the_worst_bit():
    # one zero of the judged period sits 0.1 V high
    bits, ui = eye.pattern(), 1e-9 / 3
    times, values = square(bits, ui, 0.0)
    index = next(i for i in range(eye.LEAD_BITS + 20, eye.BITS) if not bits[i])
    values = [value + 0.1 if index * ui < time <= (index + 1) * ui else value for time, value in zip(times, values)]
    assert eye.opening(times, values, bits, ui) == pytest.approx(0.48)


@pytest.mark.parametrize("low_one, high_zero, expected", [(0.1, 0.0, 0.48), (0.0, 0.1, 0.48), (0.1, 0.2, 0.28),
                                                          (0.2, 0.1, 0.28)])
def test_opening_takes_the_lowest_one_and_the_highest_zero(low_one, high_zero, expected):
    bits, ui = eye.pattern(), 1e-9 / 3
    times, values = square(bits, ui, 0.0)
    one = next(i for i in range(eye.LEAD_BITS + 20, eye.BITS) if bits[i])
    zero = next(i for i in range(eye.LEAD_BITS + 20, eye.BITS) if not bits[i])
    for index, shift in ((one, -low_one), (zero, high_zero)):
        values = [value + shift if index * ui < time <= (index + 1) * ui else value
                  for time, value in zip(times, values)]
    assert eye.opening(times, values, bits, ui) == pytest.approx(expected)


def test_opening_of_a_short_wave_fails():
    bits, ui = eye.pattern(), 1e-9 / 3
    times, values = square(bits[:100], ui, 0.0)
    with pytest.raises(UcslicesError, match="ends at"):
        eye.opening(times, values, bits, ui)


def test_opening_of_one_level_fails():
    bits, ui = [1] * eye.BITS, 1e-9 / 3
    times, values = square(bits, ui, 0.0)
    with pytest.raises(UcslicesError, match="one level"):
        eye.opening(times, values, bits, ui)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_between_the_listed_rates(order):
    rates, openings = [1000, 2000, 3000][::order], [0.6, 0.4, 0.2][::order]
    assert eye.crossing(rates, openings, 0.6) == pytest.approx(2500)


def test_crossing_just_past_the_lowest_rate():
    assert eye.crossing([1000, 2000], [0.3, 0.1], 0.6) == pytest.approx(1000)
    with pytest.raises(UcslicesError, match="already at 1000"):
        eye.crossing([1000, 2000], [0.3 * (1 - 1e-9), 0.1], 0.6)


def test_crossing_open_everywhere_fails():
    with pytest.raises(UcslicesError, match="every rate up to 3000"):
        eye.crossing([1000, 2000, 3000], [0.6, 0.5, 0.3], 0.6)


@pytest.mark.parametrize("rates, openings, full, match", [
    ([1000, 1000], [0.6, 0.1], 0.6, "twice"),
    ([1000, 2000], [0.6], 0.6, "no opening"),
    ([], [], 0.6, "no opening"),
    ([1000, 2000], [0.6, 0.1], 0.0, "full swing"),
])
def test_crossing_of_bad_input_fails(rates, openings, full, match):
    with pytest.raises(UcslicesError, match=match):
        eye.crossing(rates, openings, full)


def test_eye_rates_bracket_the_estimate():
    estimate = hand.eye_rate_gbps(72.2) * 1000
    rates = eye_rates(72.2)
    assert rates[0] == 1000 and rates == sorted(rates)
    assert rates[1] < estimate < rates[-1]


def test_eye_rates_of_a_slow_cell_keep_only_the_low_rate():
    assert eye_rates(1000.0) == [1000]


# CML table

def test_table_round_trip(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [ROW])
    row = table.read(path)[("ucml_buf", "-")]
    assert row["delay_fall_ps"] == pytest.approx(57.2)
    assert row["netlist"] == "stand-in"


def test_table_keeps_a_row_for_each_mode(tmp_path):
    rows = [dict(ROW, cell="ucml_xor2", mode="b0"), dict(ROW, cell="ucml_xor2", mode="b1", delay_rise_ps=60.0), ROW]
    found = table.read(table.write(tmp_path / "mcml_typ.csv", rows))
    assert list(table.of_cell(found, "ucml_xor2", "t")) == ["b0", "b1"]
    assert table.of_cell(found, "ucml_xor2", "t")["b1"]["delay_rise_ps"] == 60.0


def test_table_row_repeated_in_one_mode_fails(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [dict(ROW, mode="b0"), dict(ROW, mode="b0")])
    with pytest.raises(UcslicesError, match="ucml_buf in mode b0 appears twice"):
        table.read(path)


def test_table_row_without_mode_fails(tmp_path):
    path = table.write(tmp_path / "mcml_typ.csv", [dict(ROW, mode=" ")])
    with pytest.raises(UcslicesError, match="ucml_buf has no mode"):
        table.read(path)


def test_table_without_the_cell_fails(tmp_path):
    found = table.read(table.write(tmp_path / "mcml_typ.csv", [ROW]))
    with pytest.raises(UcslicesError, match="no row for ucml_dly"):
        table.of_cell(found, "ucml_dly", "mcml_typ.csv")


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
    for part, rates in (("stage", None), ("chain", [1000, 2000])):
        text = deck(UCML_BUF, corner("slow"), tmp_path / "n.spice", part, prbs_rates=rates)
        assert re.search(r"@[A-Z_]+@", text) is None
        assert ".lib cornerMOSlv.lib mos_ss" in text
        assert ".param vdd = 1.08" in text
        assert text.count(".end\n") == 1


def test_deck_parts():
    stage = deck(UCML_BUF, corner("typ"), ROOT / "n.spice", "stage")
    chain = deck(UCML_BUF, corner("typ"), ROOT / "n.spice", "chain", prbs_rates=[1000, 3100])
    assert "Xdut A AN Z ZN VBN VBP SUP 0 ucml_buf" in stage and "Xstage1" not in stage
    assert "Xstage5 S4 S4N S5 S5N VBN VBP VDD 0 ucml_buf" in chain and "Xdut" not in chain
    assert "Xgates P N out outn VBN VBP VDD 0 ucml_buf m=3" in stage
    assert "Xextra5 S5 S5N E5 E5N VBN VBP VDD 0 ucml_buf m=2" in chain
    assert "foreach rate 1000 3100" in chain
    assert ".include" in chain and chain.count(".include") == 1


def test_deck_of_a_second_drive(tmp_path, monkeypatch):
    monkeypatch.setitem(mcml.CELLS, "ucml_buf2", mcml.Mcml("ucml_buf2"))
    (tmp_path / "ucml_buf.spice").write_text("")
    text = deck(mcml.cell("ucml_buf2"), corner("typ"), tmp_path / "ucml_buf2.spice", "chain", prbs_rates=[1000])
    assert f".include {tmp_path / 'ucml_buf2.spice'}" in text
    assert f".include {tmp_path / 'ucml_buf.spice'}" in text
    assert "Xstage3 S2 S2N S3 S3N VBN VBP VDD 0 ucml_buf2" in text
    assert "Xextra3 S3 S3N E3 E3N VBN VBP VDD 0 ucml_buf m=2" in text


def test_deck_of_a_second_drive_needs_the_gate_netlist(tmp_path, monkeypatch):
    monkeypatch.setitem(mcml.CELLS, "ucml_buf2", mcml.Mcml("ucml_buf2"))
    with pytest.raises(UcslicesError, match="ucml_buf.spice is missing"):
        deck(mcml.cell("ucml_buf2"), corner("typ"), tmp_path / "ucml_buf2.spice", "stage")


@pytest.mark.parametrize("gates, fails", [(2, False), (1, True)])
def test_deck_needs_two_lane_gates(tmp_path, gates, fails):
    spec = mcml.Mcml("ucml_buf", gates=gates)
    if fails:
        with pytest.raises(UcslicesError, match="1 gates"):
            deck(spec, corner("typ"), tmp_path / "n.spice", "stage")
    else:
        assert "m=1" in deck(spec, corner("typ"), tmp_path / "n.spice", "chain", prbs_rates=[1000])


def test_chain_deck_needs_its_rates(tmp_path):
    with pytest.raises(UcslicesError, match="PRBS7 rates"):
        deck(UCML_BUF, corner("typ"), tmp_path / "n.spice", "chain")


def test_deck_unknown_placeholder_fails(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text((ROOT / "benches" / "char_mcml.sp").read_text() + "* @WIDTH@\n")
    with pytest.raises(UcslicesError, match="@WIDTH@"):
        deck(UCML_BUF, corner("typ"), tmp_path / "n.spice", "stage", template)


@pytest.mark.parametrize("edit, found", [
    (lambda text: text.replace("*** chain\n", ""), "stage"),
    (lambda text: text.replace("*** chain\n", "*** chain\n*** stage\n"), "stage, chain, stage"),
    (lambda text: text.replace("*** stage\n", "*** chain\n").replace("*** chain\n* Five", "*** stage\n* Five"),
     "chain, stage"),
])
def test_deck_parts_out_of_order_fail(tmp_path, edit, found):
    template = tmp_path / "t.sp"
    template.write_text(edit((ROOT / "benches" / "char_mcml.sp").read_text()))
    with pytest.raises(UcslicesError, match=f"found {found}$"):
        deck(UCML_BUF, corner("typ"), tmp_path / "n.spice", "stage", template)


def test_unknown_part_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no part 'ring'"):
        deck(UCML_BUF, corner("typ"), tmp_path / "n.spice", "ring")


def test_unknown_corner_fails():
    with pytest.raises(UcslicesError, match="nokit"):
        corner("nokit")


def test_unknown_mcml_cell_fails():
    with pytest.raises(UcslicesError, match="nokit_buf is no MCML cell"):
        mcml.cell("nokit_buf")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UcslicesError, match="missing.spice is missing"):
        run("typ", netlist=tmp_path / "missing.spice", build=tmp_path)


# Verilog

def test_verilog_delays():
    typ = dict(ROW, delay_rise_ps=55.5, delay_fall_ps=57.4)
    slow = dict(ROW, delay_rise_ps=60.49, delay_fall_ps=58.5)
    text = verilog.model("ucml_buf", {"typ": {"-": typ}, "slow": {"-": slow}})
    assert "(A +=> Z) = (56:56:60, 57:57:59);" in text
    assert "(A -=> ZN) = (57:57:59, 56:56:60);" in text
    assert text.splitlines()[0].startswith("// Generated by `python -m ucslices verilog`")


def test_verilog_needs_both_tables(tmp_path):
    table.write(tmp_path / "char" / "mcml_typ.csv", [ROW])
    with pytest.raises(UcslicesError, match="mcml_slow.csv"):
        verilog.write_all(tmp_path)


def test_verilog_of_an_unknown_function_fails(monkeypatch):
    monkeypatch.setitem(mcml.CELLS, "ucml_buf", mcml.Mcml("ucml_buf", function="nokit"))
    with pytest.raises(UcslicesError, match="no Verilog model of a nokit"):
        verilog.model("ucml_buf", {"typ": {"-": ROW}, "slow": {"-": ROW}})


# hand calculation against one simulated point

def test_hand_calculation_typ(tmp_path):
    netlist = ROOT / "build" / "extracted" / "ucml_buf.spice"
    if not netlist.is_file():
        netlist = standin.from_cdl(ROOT / "cells" / "ucml_buf.cdl", tmp_path / "ucml_buf.spice", "ucml_buf")
        warnings.warn("build/extracted/ucml_buf.spice is missing, ran on the CDL stand-in")

    row = characterise("typ", netlist, tmp_path)
    assert math.isfinite(row["eye_rate_gbps"])
    hand.compare(row, hand.design("ucml_buf"))


# cells with more ports than a buffer

def test_buffer_needs_no_wrapper():
    assert mcml.cell("ucml_buf").wrapper() is None


def test_mode_bits_are_held_in_the_wrapper():
    name, text = mcml.DLY.wrapper()
    assert name == "ucml_dly_as_buffer"
    assert "Xcell A AN VDD VSS VSS VDD Z ZN VBN VBP VDD VSS ucml_dly" in text


def test_xor2_wrapper_holds_b_low():
    name, text = mcml.XOR2.wrapper()
    assert "Xcell A AN VSS VDD Z ZN VBN VBP VDD VSS VDD VDD ucml_xor2" in text


def test_inverting_mode_swaps_the_outputs():
    name, text = mcml.XOR2.wrapper(mcml.XOR2.mode("b1"))
    assert "Xcell A AN VDD VSS ZN Z VBN VBP VDD VSS VDD VDD ucml_xor2" in text


def test_every_dly_setting_holds_each_control_pair_apart():
    held = {mode.name: dict(mode.held) for mode in mcml.DLY.modes}
    assert held["fast"] == {"FAST": "VDD", "FASTN": "VSS", "SLOW": "VSS", "SLOWN": "VDD"}
    assert held["slow"] == {"FAST": "VSS", "FASTN": "VDD", "SLOW": "VDD", "SLOWN": "VSS"}
    for levels in held.values():
        assert levels["FAST"] != levels["FASTN"] and levels["SLOW"] != levels["SLOWN"]


def test_unknown_mode_fails():
    with pytest.raises(UcslicesError, match="ucml_dly has no mode 'fastest', expected one of fast, slow, mid"):
        mcml.DLY.mode("fastest")


def test_port_held_twice_fails():
    spec = mcml.Mcml("ucml_xor2", ports=mcml.XOR2.ports, held=(("B", "VSS"), ("FEED", "VDD"), ("FEEDN", "VDD")),
                     modes=(mcml.Mode("b1", (("B", "VDD"), ("BN", "VSS"))),))
    with pytest.raises(UcslicesError, match="port B is held in every mode and in mode b1"):
        spec.wrapper()


def test_deck_of_a_mode_holds_its_bits(tmp_path):
    (tmp_path / "ucml_buf.spice").write_text("")
    text = deck(mcml.DLY, corner("typ"), tmp_path / "ucml_dly.spice", "stage", mode=mcml.DLY.mode("mid"))
    assert "Xcell A AN VDD VSS VDD VSS Z ZN VBN VBP VDD VSS ucml_dly" in text
    assert "Xdut A AN Z ZN VBN VBP SUP 0 ucml_dly_as_buffer" in text


def test_figures_of_an_inverting_mode_are_swapped_back():
    measured = dict(ROW, delay_rise_ps=50.0, delay_fall_ps=60.0, z_rise_ps=1.0, z_fall_ps=2.0, zn_rise_ps=3.0,
                    zn_fall_ps=4.0)
    row = unswapped(measured)
    assert (row["delay_rise_ps"], row["delay_fall_ps"]) == (60.0, 50.0)
    assert (row["z_rise_ps"], row["z_fall_ps"], row["zn_rise_ps"], row["zn_fall_ps"]) == (3.0, 4.0, 1.0, 2.0)
    assert row["swing_v"] == measured["swing_v"] and measured["z_rise_ps"] == 1.0


def test_unheld_port_fails():
    spec = mcml.Mcml("ucml_xor2", ports=("A", "AN", "B", "BN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"),
                     held=(("B", "VSS"),))
    with pytest.raises(UcslicesError, match="port BN is neither"):
        spec.wrapper()


def test_port_held_at_a_signal_fails():
    spec = mcml.Mcml("ucml_xor2", ports=("A", "AN", "B", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"),
                     held=(("B", "A"),))
    with pytest.raises(UcslicesError, match="port B is neither"):
        spec.wrapper()


def test_missing_buffer_port_fails():
    spec = mcml.Mcml("odd", ports=("A", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"))
    with pytest.raises(UcslicesError, match="no port AN"):
        spec.wrapper()


def xor_rows(b0, b1):
    """typ and slow rows of ucml_xor2, (rise, fall) at typ for B = 0 and B = 1, slow 10 ps more."""
    def rows(shift):
        return {mode: dict(ROW, cell="ucml_xor2", mode=mode, delay_rise_ps=rise + shift, delay_fall_ps=fall + shift)
                for mode, (rise, fall) in (("b0", b0), ("b1", b1))}
    return {"typ": rows(0), "slow": rows(10)}


def test_xor_model_keeps_the_cell_port_order():
    text = verilog.model("ucml_xor2", xor_rows((56.0, 57.0), (50.0, 51.0)), mcml.XOR2)
    assert "module ucml_xor2 (A, AN, B, BN, Z, ZN, VBN, VBP, VDD, VSS, FEED, FEEDN);" in text
    assert "assign Z = legal ? A ^ B : 1'bx;" in text
    assert "(A => Z) = (56:56:66, 57:57:67);" in text


@pytest.mark.parametrize("b0, b1", [((56.0, 50.0), (52.0, 58.0)), ((52.0, 58.0), (56.0, 50.0))])
def test_xor_delays_are_the_worse_mode(b0, b1):
    # the rise is worse in one mode and the fall in the other, both ways round
    text = verilog.model("ucml_xor2", xor_rows(b0, b1), mcml.XOR2)
    assert "(A => Z) = (56:56:66, 58:58:68);" in text
    assert "(A => ZN) = (58:58:68, 56:56:66);" in text


def test_greatest_of_equal_and_unequal_rows():
    rows = {"b0": dict(ROW, delay_rise_ps=50.0), "b1": dict(ROW, delay_rise_ps=50.0)}
    assert verilog.greatest(rows, "delay_rise_ps") == 50.0
    assert verilog.greatest({"b0": dict(ROW, delay_rise_ps=49.9), "b1": ROW}, "delay_rise_ps") == 55.7
    assert verilog.greatest({"b0": ROW, "b1": dict(ROW, delay_rise_ps=49.9)}, "delay_rise_ps") == 55.7


def test_xor_model_needs_both_modes():
    rows = xor_rows((56.0, 57.0), (50.0, 51.0))
    del rows["slow"]["b1"]
    with pytest.raises(UcslicesError, match="mcml_slow.csv has no row for ucml_xor2 in mode b1"):
        verilog.model("ucml_xor2", rows, mcml.XOR2)


def dly_rows():
    delays = {"fast": (60.0, 61.0), "slow": (115.0, 118.0), "mid": (90.0, 93.0)}
    return {corner: {mode: dict(ROW, cell="ucml_dly", mode=mode, delay_rise_ps=rise + shift,
                                delay_fall_ps=fall + shift)
                     for mode, (rise, fall) in delays.items()}
            for corner, shift in (("typ", 0), ("slow", 5))}


def test_dly_model_gives_each_setting_its_delay():
    text = verilog.model("ucml_dly", dly_rows(), mcml.DLY)
    assert "module ucml_dly (A, AN, FAST, FASTN, SLOW, SLOWN, Z, ZN, VBN, VBP, VDD, VSS);" in text
    assert "if (FAST && !SLOW) (A +=> Z) = (60:60:65, 61:61:66);" in text
    assert "if (!FAST && SLOW) (A -=> ZN) = (118:118:123, 115:115:120);" in text
    assert "if (FAST == SLOW) (A +=> Z) = (90:90:95, 93:93:98);" in text


def test_dly_model_without_a_setting_fails():
    rows = dly_rows()
    del rows["typ"]["mid"]
    with pytest.raises(UcslicesError, match="mcml_typ.csv has no row for ucml_dly in mode mid"):
        verilog.model("ucml_dly", rows, mcml.DLY)


# Verilog models in a simulator

def simulated(tmp_path, model_text, bench):
    """What iverilog prints for a bench around a model, specify delays taken."""
    (tmp_path / "model.v").write_text(model_text)
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return [line.split() for line in ran.stdout.splitlines() if line.strip()]


# every input vector, held 1 ns, then the outputs
VECTORS = """\
`timescale 1ps/1ps
module bench;
  reg [{top}:0] in;
  wire Z, ZN;
  {cell} dut({ports});
  integer i;
  initial begin
    for (i = 0; i < {count}; i = i + 1) begin
      in = i;
      #1000 $display("%b %b %b", in, Z, ZN);
    end
  end
endmodule
"""


def test_dly_model_gives_x_where_a_control_pair_is_low(tmp_path):
    ports = "in[5], in[4], in[3], in[2], in[1], in[0], Z, ZN, 1'b0, 1'b0, , "
    bench = VECTORS.format(top=5, cell="ucml_dly", ports=ports, count=64)
    lines = simulated(tmp_path, verilog.model("ucml_dly", dly_rows(), mcml.DLY), bench)
    assert len(lines) == 64
    for vector, z, zn in lines:
        a, _, fast, fastn, slow, slown = (int(bit) for bit in vector)
        if (fast or fastn) and (slow or slown):
            assert (z, zn) == (str(a), str(1 - a)), vector
        else:
            assert (z, zn) == ("x", "x"), vector


def test_xor_model_gives_x_where_b_and_bn_agree(tmp_path):
    ports = "in[3], in[2], in[1], in[0], Z, ZN, 1'b0, 1'b0, , , , "
    bench = VECTORS.format(top=3, cell="ucml_xor2", ports=ports, count=16)
    lines = simulated(tmp_path, verilog.model("ucml_xor2", xor_rows((56.0, 57.0), (50.0, 51.0)), mcml.XOR2),
                      bench)
    assert len(lines) == 16
    for vector, z, zn in lines:
        a, _, b, bn = (int(bit) for bit in vector)
        if b != bn:
            assert (z, zn) == (str(a ^ b), str(1 - (a ^ b))), vector
        else:
            assert (z, zn) == ("x", "x"), vector


@pytest.mark.parametrize("fast, slow, before, after", [(1, 0, 59, 61), (0, 1, 114, 116), (1, 1, 89, 91),
                                                     (0, 0, 89, 91)])
def test_dly_model_rise_waits_for_its_setting(tmp_path, fast, slow, before, after):
    # Z rises 60 ps after A at the fast setting, 115 ps after it at the slow one
    # and 90 ps after it at both split settings, which share a row (typ)
    bench = f"""\
`timescale 1ps/1ps
module bench;
  reg A;
  wire Z, ZN;
  ucml_dly dut(A, ~A, 1'b{fast}, 1'b{1 - fast}, 1'b{slow}, 1'b{1 - slow}, Z, ZN, 1'b0, 1'b0, , );
  initial begin
    A = 0;
    #1000 A = 1;
    #{before} $display("%b", Z);
    #{after - before} $display("%b", Z);
  end
endmodule
"""
    lines = simulated(tmp_path, verilog.model("ucml_dly", dly_rows(), mcml.DLY), bench)
    assert lines == [["0"], ["1"]]


# the chain's eye, tried again at higher rates

def fake_runs(monkeypatch, open_tries):
    """Chain decks' rates, with simulate and the figures faked and the eye open for open_tries runs."""
    runs = []

    def simulate(text, folder):
        rates = re.search(r"^foreach rate (.*)$", text, re.MULTILINE)
        if rates and "PRBS7" in text:
            runs.append([int(rate) for rate in rates.group(1).split()])
        return GOOD

    def chain(text, folder, rates):
        if len(runs) <= open_tries:
            raise eye.StillOpen(f"open at every rate up to {max(rates)} Mb/s")
        return {"chain_swing_v": 0.33, "steer_pct": 99.0, "eye_low_v": 0.63, "eye_rate_gbps": 2.5}

    stage = {name: value for name, value in ROW.items() if name not in ("cell", "mode", "corner", "netlist")}
    monkeypatch.setattr("ucslices.char.simulate", simulate)
    monkeypatch.setattr(measure, "figures", lambda text, rates, step: dict(stage))
    monkeypatch.setattr(measure, "chain_figures", chain)
    return runs


def test_open_eye_runs_the_chain_again_higher(tmp_path, monkeypatch):
    runs = fake_runs(monkeypatch, open_tries=1)
    netlist = tmp_path / "ucml_buf.spice"
    netlist.write_text("")
    row = characterise("typ", netlist, tmp_path)
    assert row["eye_rate_gbps"] == 2.5
    assert len(runs) == 2
    assert set(runs[0]) < set(runs[1]) and max(runs[1]) > max(runs[0])


def test_eye_open_on_every_try_fails(tmp_path, monkeypatch):
    from ucslices.char import EYE_TRIES

    runs = fake_runs(monkeypatch, open_tries=EYE_TRIES)
    netlist = tmp_path / "ucml_buf.spice"
    netlist.write_text("")
    with pytest.raises(UcslicesError, match=f"after {EYE_TRIES} tries"):
        characterise("typ", netlist, tmp_path)
    assert len(runs) == EYE_TRIES


def test_eye_open_on_the_last_try_but_one_passes(tmp_path, monkeypatch):
    from ucslices.char import EYE_TRIES

    runs = fake_runs(monkeypatch, open_tries=EYE_TRIES - 1)
    netlist = tmp_path / "ucml_buf.spice"
    netlist.write_text("")
    assert characterise("typ", netlist, tmp_path)["eye_rate_gbps"] == 2.5
    assert len(runs) == EYE_TRIES


def test_further_eye_rates_keep_the_first_ones():
    first, second = eye_rates(169.7), eye_rates(169.7, 1)
    assert first == [1000, 1050, 1980]
    assert second[:3] == first and second[3:] == [2570, 3360]


# hand command on a table with modes

def hand_rows(tmp_path, monkeypatch, argv):
    from ucslices.__main__ import main

    rows = [ROW, dict(ROW, cell="ucml_xor2", mode="b0"), dict(ROW, cell="ucml_xor2", mode="b1")]
    table.write(tmp_path / "build" / "char" / "mcml_typ.csv", rows)
    monkeypatch.chdir(tmp_path)
    compared = []
    monkeypatch.setattr(hand, "design", lambda cell: cell)
    monkeypatch.setattr(hand, "compare", lambda row, design: compared.append((row["cell"], row["mode"])) or [])
    return main(argv), compared


def test_hand_takes_the_cells_without_modes(tmp_path, monkeypatch):
    assert hand_rows(tmp_path, monkeypatch, ["hand", "--corner", "typ"]) == (0, [("ucml_buf", "-")])


def test_hand_of_a_named_cell_takes_each_mode(tmp_path, monkeypatch):
    status, compared = hand_rows(tmp_path, monkeypatch, ["hand", "--corner", "typ", "ucml_xor2"])
    assert (status, compared) == (0, [("ucml_xor2", "b0"), ("ucml_xor2", "b1")])


def test_hand_of_a_cell_without_rows_fails(tmp_path, monkeypatch, capsys):
    status, compared = hand_rows(tmp_path, monkeypatch, ["hand", "--corner", "typ", "ucml_dly"])
    assert status == 1 and compared == []
    assert "no row for ucml_dly" in capsys.readouterr().err


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_char_without_sessions_fails(jobs, capsys):
    from ucslices.__main__ import main

    assert main(["char", "--corner", "typ", "--jobs", jobs, "ucml_buf"]) == 1
    assert "runs nothing" in capsys.readouterr().err


@pytest.mark.parametrize("cells", [["ucml_buf", "ucml_xor2", "ucml_dly"], ["ucml_dly", "ucml_xor2", "ucml_buf"]])
def test_table_order_does_not_follow_the_command(tmp_path, monkeypatch, cells):
    from ucslices.char import run_cells

    def characterise(corner, netlist, build, cell, mode):
        return dict(ROW, cell=cell, mode=mode)

    monkeypatch.setattr("ucslices.char.characterise", characterise)
    (path,) = run_cells("typ", cells, build=tmp_path)
    found = [tuple(line.split(",")[:2]) for line in path.read_text().splitlines()[1:]]
    assert found == [("ucml_buf", "-"), ("ucml_xor2", "b0"), ("ucml_xor2", "b1"), ("ucml_dly", "fast"),
                     ("ucml_dly", "slow"), ("ucml_dly", "mid")]
