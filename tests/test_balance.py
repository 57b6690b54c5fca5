import re

import pytest

from ucslices import balance
from ucslices.char import simulate
from ucslices.char.hand import COX_FF_UM2
from ucslices.errors import UcslicesError

SWING = 0.34

# tail of 6 um2 on VBN, so the limit's kick takes this much imbalance
TAIL_AREA = 6.0
LIMIT_FF = balance.LIMIT_MV * balance.GATE_SHARE * TAIL_AREA * COX_FF_UM2 / (1e3 * SWING)


def netlist(a_vbn=0.5, an_vbn=0.5, z_vbp=0.3, zn_vbp=0.3, extra=""):
    return f"""\
* test cell
.subckt ucml_buf A AN Z ZN VBN VBP VDD VSS
X0 t VBN VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=12u l=0.5u pre_layout=0
X1 ZN A t VSS sg13_lv_nmos w=4u l=0.13u
X2 Z AN t VSS sg13_lv_nmos w=4u l=0.13u
X3 Z VBP VDD VDD sg13_lv_pmos w=2u l=0.13u
Cw0 A VBN {a_vbn * 1e-15:.6e}
Cw1 AN VBN {an_vbn * 1e-15:.6e}
Cw2 VBP Z {z_vbp * 1e-15:.6e}
Cw3 VBP ZN {zn_vbp * 1e-15:.6e}
Cw4 A AN 1e-15
{extra}.ends
"""


def write(tmp_path, text, name="ucml_buf"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def worst_kick(tmp_path, text, limit=balance.LIMIT_MV):
    lines, passed = balance.check("ucml_buf", write(tmp_path, text), limit_mv=limit, swing_v=SWING)
    kick = float(re.search(r"worst kick ([0-9.]+) mV", lines[-1]).group(1))
    return kick, passed


def test_balanced_cell_has_no_kick(tmp_path):
    kick, passed = worst_kick(tmp_path, netlist())
    assert kick == 0 and passed


def test_kick_against_hand():
    # 0.34 V through 0.2 fF onto 0.52 of 6 um2 of gate at 15.4 fF/um2
    couplings = {frozenset(("A", "VBN")): 0.7, frozenset(("AN", "VBN")): 0.5}
    rows = balance.kicks(couplings, TAIL_AREA, [("A", "AN")], SWING)
    vbn = [row for row in rows if row[1] == "VBN"][0]
    assert vbn[2] == pytest.approx(0.2)
    assert vbn[3] == pytest.approx(1e3 * 0.34 * 0.2 / (0.52 * 6 * 15.41), rel=0.01)


@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)])
def test_limit(tmp_path, scale, passes):
    _, passed = worst_kick(tmp_path, netlist(a_vbn=0.5 + scale * LIMIT_FF))
    assert passed is passes


@pytest.mark.parametrize("first, second", [(0.5 + 2 * LIMIT_FF, 0.5), (0.5, 0.5 + 2 * LIMIT_FF)])
def test_either_side_heavier_is_caught(tmp_path, first, second):
    kick, passed = worst_kick(tmp_path, netlist(a_vbn=first, an_vbn=second))
    assert kick == pytest.approx(2 * balance.LIMIT_MV, abs=0.01) and not passed


@pytest.mark.parametrize("vbn_excess, vbp_excess", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_of_pairs_and_lines(tmp_path, vbn_excess, vbp_excess):
    text = netlist(a_vbn=0.5 + vbn_excess * LIMIT_FF, zn_vbp=0.3 + vbp_excess * LIMIT_FF)
    lines, passed = balance.check("ucml_buf", write(tmp_path, text), swing_v=SWING)
    expected = "A/AN on VBN" if vbn_excess > vbp_excess else "Z/ZN on VBP"
    assert expected in lines[-1] and not passed
    assert float(re.search(r"worst kick ([0-9.]+)", lines[-1]).group(1)) == pytest.approx(1.5 * balance.LIMIT_MV, abs=0.01)


def test_parallel_capacitors_add(tmp_path):
    kick, _ = worst_kick(tmp_path, netlist(extra=f"Cw9 VBN A {LIMIT_FF * 1e-15:.6e}\n"))
    assert kick == pytest.approx(balance.LIMIT_MV, abs=0.01)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UcslicesError, match="missing"):
        balance.check("ucml_buf", tmp_path / "ucml_buf.spice")


@pytest.mark.parametrize("bad", ["Cw5 A VBN 1e-15x", "Cw5 A VBN nan", "Cw5 A VBN", "Cw5 A VBN 1e-15 2e-15"])
def test_garbled_capacitor_fails(tmp_path, bad):
    with pytest.raises(UcslicesError, match="ucml_buf.spice:"):
        balance.check("ucml_buf", write(tmp_path, netlist(extra=bad + "\n")))


def test_transistor_without_size_fails(tmp_path):
    with pytest.raises(UcslicesError, match="without w and l"):
        balance.check("ucml_buf", write(tmp_path, netlist(extra="X9 t VBN VSS VSS sg13_lv_nmos m=1\n")))


def test_other_subcircuit_is_no_tail(tmp_path):
    with pytest.raises(UcslicesError, match="no subcircuit ucml_buf"):
        balance.check("ucml_buf", write(tmp_path, netlist().replace("ucml_buf", "other")))


def test_missing_pair_net_fails(tmp_path):
    # a renamed inner net would otherwise read as no coupling at all
    text = re.sub(r"\bZ\b", "Zx", netlist())
    with pytest.raises(UcslicesError, match="has no net Z$"):
        balance.check("ucml_buf", write(tmp_path, text))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no differential pairs"):
        balance.check("nokit_cell", write(tmp_path, netlist()))


# known misses in signoff/pending

def heavy(tmp_path):
    write(tmp_path, netlist(a_vbn=0.5 + 3 * LIMIT_FF))


def test_unlisted_miss_fails(tmp_path):
    heavy(tmp_path)
    (tmp_path / "pending").write_text("ucslices:drc:slice_1  not tiled\n")
    _, failures = balance.run(["ucml_buf"], netlists=tmp_path, pending=tmp_path / "pending")
    assert failures and "kicks its bias" in failures[0]


def test_listed_miss_is_reported_only(tmp_path):
    heavy(tmp_path)
    (tmp_path / "pending").write_text("balance:ucml_buf        A/AN on VBN\n")
    report, failures = balance.run(["ucml_buf"], netlists=tmp_path, pending=tmp_path / "pending")
    assert not failures and "known miss" in report[-1]


def test_listed_pass_fails(tmp_path):
    write(tmp_path, netlist())
    (tmp_path / "pending").write_text("balance:ucml_buf        old row\n")
    _, failures = balance.run(["ucml_buf"], netlists=tmp_path, pending=tmp_path / "pending")
    assert failures and "must leave" in failures[0]


def test_listed_unknown_cell_fails(tmp_path):
    write(tmp_path, netlist())
    (tmp_path / "pending").write_text("balance:nokit_cell      made up\n")
    with pytest.raises(UcslicesError, match="nokit_cell"):
        balance.run(["ucml_buf"], netlists=tmp_path, pending=tmp_path / "pending")


def test_missing_pending_fails(tmp_path):
    write(tmp_path, netlist())
    with pytest.raises(UcslicesError, match="missing"):
        balance.run(["ucml_buf"], netlists=tmp_path, pending=tmp_path / "pending")


# second simulation: the kick of one coupling capacitor on a mirror's gate line

KICK_DECK = """\
kick of 1 fF of coupling on a mirror's gate line
.lib cornerMOSlv.lib mos_tt
.temp 25
Vdd VDD 0 1.2
Iref VDD VBN 50u
XMdiode VBN VBN 0 0 sg13_lv_nmos w=5u l=0.5u ng=5
XMtail T VBN 0 0 sg13_lv_nmos w=12u l=0.5u ng=12
Vt T 0 0.48
Vp P 0 PULSE(0.86 1.2 1n 20p 20p 5n 10n)
Cc P VBN 1f
.control
set num_threads=1
tran 1p 1.5n
meas tran base find v(VBN) at=0.99n
meas tran peak max v(VBN) from=1n to=1.5n
let kick = peak - base
echo "kick_v = $&kick"
.endc
.end
"""


def test_kick_against_simulation(tmp_path):
    output = simulate(KICK_DECK, tmp_path / "kick")
    simulated = float(re.search(r"kick_v = (\S+)", output).group(1)) * 1e3
    # the module's figure for the same line: both gates on VBN, 1 fF of imbalance
    rows = balance.kicks({frozenset(("A", "VBN")): 1.0}, 5 * 0.5 + 12 * 0.5, [("A", "AN")], 0.34)
    predicted = rows[0][3]
    # a factor of 2 either way falls outside
    assert 0.7 < simulated / predicted < 1.4, (simulated, predicted)
