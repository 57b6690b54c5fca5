import pytest

from ucslices.char import hand
from ucslices.errors import UcslicesError
from ucslices.__main__ import main

# 100 uA into 2.5 kOhm, 40 fF: 0.25 V and 69 ps by hand
ROW = {"cell": "ucml_buf", "corner": "typ", "netlist": "n.spice", "swing_v": 0.25, "tail_ua": 100.0,
       "load_ff": 30.0, "self_ff": 10.0, "delay_rise_ps": 69.0, "delay_fall_ps": 60.0,
       "rate_gbps": 3.0, "vdd_v": 1.2, "temp_c": 25.0}


def test_hand_figures():
    sums = hand.figures(ROW)
    assert sums["swing_v"] == pytest.approx(0.25)
    assert sums["thesis_swing_v"] == pytest.approx(0.125)
    assert sums["delay_ps"] == pytest.approx(69.0)


def test_match_passes():
    report = hand.compare(ROW)
    assert "delay_rise_ps = 69" in report[3]


@pytest.mark.parametrize("swing", [0.25 * 1.31, 0.25 * 0.69])
def test_swing_just_past_the_limit_fails(swing):
    with pytest.raises(UcslicesError, match="swing_v"):
        hand.compare(dict(ROW, swing_v=swing))


@pytest.mark.parametrize("swing", [0.25 * 1.29, 0.25 * 0.71])
def test_swing_just_inside_the_limit_passes(swing):
    hand.compare(dict(ROW, swing_v=swing))


@pytest.mark.parametrize("rise, fall", [(69 * 1.31, 60.0), (60.0, 69 * 1.31)])
def test_slower_edge_past_the_limit_fails_in_both_orders(rise, fall):
    with pytest.raises(UcslicesError, match="delay_(rise|fall)_ps"):
        hand.compare(dict(ROW, delay_rise_ps=rise, delay_fall_ps=fall))


def test_faster_edge_alone_cannot_pass():
    # a fast rise does not hide a fall twice the hand figure
    with pytest.raises(UcslicesError, match="delay_fall_ps"):
        hand.compare(dict(ROW, delay_rise_ps=69.0, delay_fall_ps=138.0))


def test_thesis_swing_is_a_factor_of_two_off():
    with pytest.raises(UcslicesError):
        hand.compare(dict(ROW, swing_v=0.125))


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["hand", "--corner", "typ"]) != 0
    assert "mcml_typ.csv" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["tail_ua", "load_ff", "rate_gbps"])
@pytest.mark.parametrize("factor, fails", [(1.31, True), (0.69, True), (1.29, False), (0.71, False)])
def test_other_figures_at_the_limit(name, factor, fails):
    hand_value = hand.figures(ROW)[name]
    row = dict(ROW, **{name: hand_value * factor})
    if fails:
        with pytest.raises(UcslicesError, match=name):
            hand.compare(row)
    else:
        # the swing and delay move with the current and load, so only this figure is judged here
        try:
            hand.compare(row)
        except UcslicesError as error:
            assert name not in str(error)


def test_load_by_hand():
    # 15.4 fF/um2 over three 0.52 um2 gates, and the wire
    assert hand.figures(ROW)["load_ff"] == pytest.approx(3 * 15.41 * 0.52 + 2.0, rel=0.01)
