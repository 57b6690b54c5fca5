"""The committed CML table's rows of the cells with modes, beside hand figures and other runs."""

import pytest

from ucslices.char import ROOT, hand, mcml, table

CORNERS = ("typ", "slow")

# ucml_dly's step, slow setting less fast setting and the smaller of the two
# edges, from its own bench (signoff sim signoff/ucslices.toml ucml_dly), ps
BENCH_STEP_PS = {"typ": 51.1, "slow": 55.6}


def rows(corner):
    path = ROOT / "doc" / "char" / f"mcml_{corner}.csv"
    return table.read(path)


def slower(row):
    return table.slower_edge(row)[1]


def load_ff(row):
    return row["load_ff"] + row["self_ff"]


def near(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


# the checks themselves, each with a case just past its limit

def test_near_just_past_the_limit():
    assert near(1.2999, 1.0, 0.3) and not near(1.3001, 1.0, 0.3)
    assert near(0.7001, 1.0, 0.3) and not near(0.6999, 1.0, 0.3)


def test_every_mode_has_its_row():
    for corner in CORNERS:
        found = rows(corner)
        for spec in mcml.CELLS.values():
            assert set(table.of_cell(found, spec.name, corner)) == {mode.name for mode in spec.modes}


@pytest.mark.parametrize("mode", ["b0", "b1"])
def test_xor2_delay_from_a_by_hand(mode):
    # the loads, top pairs and tail are ucml_buf's, so R is too; typ only, as make hand
    row = rows("typ")[("ucml_xor2", mode)]
    r_ohm = hand.design("ucml_buf").r_ohm
    assert near(slower(row), 0.69 * r_ohm * load_ff(row) * 1e-3, hand.TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_xor2_edges_follow_the_edge_of_a(corner):
    # With B = 1 the output that moves on a given edge of A is the other one, so
    # its edges are B = 0's of the other output. A row left in the swapped
    # deck's terms would put ZN's slow fall on Z.
    found = rows(corner)
    b0, b1 = found[("ucml_xor2", "b0")], found[("ucml_xor2", "b1")]
    for own, other in (("z_rise_ps", "zn_rise_ps"), ("z_fall_ps", "zn_fall_ps"),
                       ("zn_rise_ps", "z_rise_ps"), ("zn_fall_ps", "z_fall_ps")):
        assert near(b1[own], b0[other], 0.2), own


@pytest.mark.parametrize("corner", CORNERS)
def test_dly_fast_path_against_ucml_buf_at_equal_load(corner):
    # one pair on the same loads and current, so the delay scales with the output's capacitance
    found = rows(corner)
    fast, buffer = found[("ucml_dly", "fast")], found[("ucml_buf", "-")]
    assert near(slower(fast) * load_ff(buffer) / load_ff(fast), slower(buffer), 0.3)


@pytest.mark.parametrize("corner", CORNERS)
def test_dly_step_against_its_bench(corner):
    # the first stage of the slow path adds the same delay whatever the output's load
    found = rows(corner)
    fast, slow = found[("ucml_dly", "fast")], found[("ucml_dly", "slow")]
    step = min(slow["delay_rise_ps"] - fast["delay_rise_ps"], slow["delay_fall_ps"] - fast["delay_fall_ps"])
    assert near(step, BENCH_STEP_PS[corner], 0.25)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mode", ["mid"])
def test_dly_split_settings_lie_between(corner, mode):
    # half the tail in each path crosses about halfway between the two delays
    found = rows(corner)
    fast, slow, split = (found[("ucml_dly", name)] for name in ("fast", "slow", mode))
    for edge in ("delay_rise_ps", "delay_fall_ps"):
        assert fast[edge] < split[edge] < slow[edge]
        assert near(split[edge], (fast[edge] + slow[edge]) / 2, 0.2)


@pytest.mark.parametrize("corner", CORNERS)
def test_chain_swing_is_the_replica_drop_times_the_steered_share(corner):
    # The replica loop sets the loads so that the design tail drops the design
    # swing, and every row's outputs carry about that tail. A share read against
    # the whole supply current, ucml_dly's slow-path stage with it, is a third low.
    for (cell, mode), row in rows(corner).items():
        assert near(row["chain_swing_v"], mcml.SWING_V * row["steer_pct"] / 100, 0.1), (cell, mode)
