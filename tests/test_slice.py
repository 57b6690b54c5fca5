import os
import subprocess
import sys
from pathlib import Path

import pytest

from ucslices import slice as slice_command
from ucslices.errors import UcslicesError
from ucslices.slice import lane
from ucslices.slice.lane import Instance
from ucslices.slice.tile import TileError, read_lef, tile

ROOT = Path(__file__).resolve().parents[1]
HEIGHT = 3.78
OUTSIDE = {net for instance in lane.ROW for net in instance.pins.values() if net}


def run(tmp_path, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ucslices", *args], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=120)


def write_lef(folder, name, width, pins, obstructions=(), kind="BLOCK", height=HEIGHT):
    """A block LEF with pins as {name: [(layer, (left, bottom, right, top))]}."""
    lines = [f"MACRO {name}", f"  CLASS {kind} ;", f"  SIZE {width:g} BY {height:g} ;"]
    for pin, shapes in pins.items():
        lines += [f"  PIN {pin}", "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{value:g}" for value in box) + " ;"]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for layer, box in obstructions:
        lines += [f"    LAYER {layer} ;", "      RECT " + " ".join(f"{value:g}" for value in box) + " ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.lef").write_text("\n".join(lines))


def gate_pins(width, z_shift=0.0, a_shift=0.0):
    rails = {"VSS": [("Metal1", (0, -0.22, width, 0.22)), ("Metal3", (0, -0.32, width, 0.32))],
             "VDD": [("Metal1", (0, 3.56, width, 4.0)), ("Metal3", (0, 3.46, width, 4.1))],
             "VBN": [("Metal3", (0, 0.74, width, 0.94))],
             "VBP": [("Metal3", (0, 2.42, width, 2.62))]}
    data = {"A": [("Metal2", (0, 1.16 + a_shift, 0.48, 1.36 + a_shift))],
            "AN": [("Metal2", (0, 2.0, 0.48, 2.2))],
            "Z": [("Metal2", (width - 0.48, 1.16 + z_shift, width, 1.36 + z_shift))],
            "ZN": [("Metal2", (width - 0.48, 2.0, width, 2.2))]}
    return data | rails


def chain(count=3):
    """count gates in a row, each on the outputs of the one before."""
    instances = []
    for index in range(count):
        pins = {"A": f"n{index}", "AN": f"n{index}_n", "Z": f"n{index + 1}", "ZN": f"n{index + 1}_n",
                "VBN": "VBN", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}
        instances.append(Instance(f"gate{index}", f"gate{index}", pins))
    return instances


def standins(folder, widths=(4.8, 9.6, 2.4), **shifts):
    for index, width in enumerate(widths):
        write_lef(folder, f"gate{index}", width, gate_pins(width, **shifts.get(f"gate{index}", {})))


# abutment on the committed LEFs of the lane's own cells

@pytest.fixture(scope="module")
def core():
    return tile(lane.CORE, ROOT / "lef", HEIGHT, lane.PORTS, OUTSIDE)


def test_each_cell_starts_where_the_one_before_ends(core):
    assert [placed.cell for placed in core.cells] == ["ucml_dly", "ucml_buf2", "ucml_xor2"]
    assert core.cells[0].x == 0.0
    for before, after in zip(core.cells, core.cells[1:]):
        assert after.x == pytest.approx(before.x + before.width, abs=1e-9)
    assert core.width == pytest.approx(core.cells[-1].x + core.cells[-1].width)
    assert core.width == pytest.approx(42.24 + 30.24 + 29.76)


def test_outputs_meet_the_next_inputs(core):
    for before, after in zip(core.cells, core.cells[1:]):
        left = read_lef(ROOT / "lef" / f"{before.cell}.lef", before.cell)
        right = read_lef(ROOT / "lef" / f"{after.cell}.lef", after.cell)
        for output, data_input in (("Z", "A"), ("ZN", "AN")):
            [(layer, z_box)] = [shape for shape in left.pins[output] if shape[0] == "Metal2"]
            [(_, a_box)] = [shape for shape in right.pins[data_input] if shape[0] == "Metal2"]
            assert before.x + z_box[2] == pytest.approx(after.x + a_box[0])
            assert (z_box[1], z_box[3]) == (a_box[1], a_box[3])


def test_ports_on_the_left_edge_and_abutted_nets(core):
    assert {net for net, _, _ in core.edge_pins} == {"D", "DN", "VBN", "VBP"}
    assert all(box[0] == 0.0 and box[2] == 0.48 for _, _, box in core.edge_pins)
    # POL and Q are ports off the edge, which the router takes
    assert core.abutted == ["D", "DN", "VBN", "VBP", "buffered", "buffered_n", "delayed", "delayed_n"]


# the meeting check on stand-ins

def test_stand_ins_tile(tmp_path):
    standins(tmp_path)
    placed = tile(chain(), tmp_path, HEIGHT, ports={"VBN", "VBP", "n0", "n0_n"})
    assert [cell.x for cell in placed.cells] == [0.0, 4.8, 14.4]
    assert placed.width == pytest.approx(16.8)


@pytest.mark.parametrize("shifted", [{"gate0": {"z_shift": 0.005}}, {"gate1": {"a_shift": 0.005}}])
def test_pins_five_nm_apart_fail(tmp_path, shifted):
    standins(tmp_path, **shifted)
    with pytest.raises(TileError, match="meets no n1 pin of gate1 at the same heights"):
        tile(chain(), tmp_path, HEIGHT)


@pytest.mark.parametrize("blocked", ["gate1", "gate2"])
def test_obstruction_on_the_edge_is_a_short(tmp_path, blocked):
    """One cell has an obstruction on the shared edge and the other an open pin there."""
    standins(tmp_path)
    widths = {"gate1": 9.6, "gate2": 2.4}
    for name, width in widths.items():
        x = width - 0.3 if name == "gate1" else 0.0
        shape = ("Metal3", (x, 1.5, x + 0.3, 1.7))
        if name == blocked:
            write_lef(tmp_path, name, width, gate_pins(width), obstructions=[shape])
        else:
            write_lef(tmp_path, name, width, gate_pins(width) | {"FEED": [shape]})
    with pytest.raises(TileError, match=f"touches an obstruction of {blocked}|obstruction of {blocked} .* touches"):
        tile(chain(), tmp_path, HEIGHT)


@pytest.mark.parametrize("moved", ["gate1", "gate2"])
def test_pin_without_a_partner_fails(tmp_path, moved):
    standins(tmp_path)
    width = {"gate1": 9.6, "gate2": 2.4}[moved]
    pins = gate_pins(width)
    if moved == "gate1":
        pins["Z"] = [("Metal2", (4.0, 1.16, 4.48, 1.36))]
    else:
        pins["A"] = [("Metal2", (1.0, 1.16, 1.48, 1.36))]
    write_lef(tmp_path, moved, width, pins)
    other = "gate1" if moved == "gate2" else "gate2"
    with pytest.raises(TileError, match=f"{other} {'A' if other == 'gate2' else 'Z'} on Metal2 .* meets no n2 pin "
                                        f"of {moved}"):
        tile(chain(), tmp_path, HEIGHT)


def test_shared_net_off_the_edge_fails(tmp_path):
    standins(tmp_path)
    pins = gate_pins(9.6)
    pins["Z"] = [("Metal2", (4.0, 1.16, 4.48, 1.36))]
    write_lef(tmp_path, "gate1", 9.6, pins)
    pins = gate_pins(2.4)
    pins["A"] = [("Metal2", (1.0, 1.16, 1.48, 1.36))]
    write_lef(tmp_path, "gate2", 2.4, pins)
    with pytest.raises(TileError, match="share n2, but no pin of it lies on their common edge"):
        tile(chain(), tmp_path, HEIGHT)


def test_lef_without_a_connected_pin_fails(tmp_path):
    standins(tmp_path)
    pins = gate_pins(2.4)
    del pins["VBP"]
    write_lef(tmp_path, "gate2", 2.4, pins)
    with pytest.raises(TileError, match="gate2's LEF has no pin VBP"):
        tile(chain(), tmp_path, HEIGHT)


def test_row_cell_or_other_height_fails(tmp_path):
    standins(tmp_path)
    write_lef(tmp_path, "gate1", 9.6, gate_pins(9.6), kind="CORE")
    with pytest.raises(TileError, match="CLASS CORE"):
        tile(chain(), tmp_path, HEIGHT)
    write_lef(tmp_path, "gate1", 9.6, gate_pins(9.6), height=7.56)
    with pytest.raises(TileError, match="7.56 um high"):
        tile(chain(), tmp_path, HEIGHT)


def test_missing_lef_fails(tmp_path):
    standins(tmp_path, widths=(4.8, 9.6))
    with pytest.raises(TileError, match=r"gate2\.lef: no LEF of gate2 .*python -m ucslices build gate2"):
        tile(chain(), tmp_path, HEIGHT)


def test_garbled_lef_fails(tmp_path):
    standins(tmp_path)
    path = tmp_path / "gate1.lef"
    path.write_text(path.read_text().replace("SIZE 9.6 BY", "SIZE nine BY"))
    with pytest.raises(TileError, match="garbled SIZE"):
        tile(chain(), tmp_path, HEIGHT)
    path.write_text("MACRO gate1\n  CLASS BLOCK ;\nEND gate1\n")
    with pytest.raises(TileError, match="no SIZE or CLASS"):
        tile(chain(), tmp_path, HEIGHT)


# the command

def test_missing_lef_stops_the_command_with_one_line(tmp_path):
    result = run(tmp_path, "slice", "--lanes", "1")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert "no LEF of ucml_dly" in result.stderr
    assert not (tmp_path / "build" / "block").exists()


@pytest.mark.parametrize("lanes", ["2", "4", "0"])
def test_other_lane_counts_are_refused_with_one_line(tmp_path, lanes):
    result = run(tmp_path, "slice", "--lanes", lanes)
    assert result.returncode == 1
    assert result.stderr == f"error: --lanes {lanes}: only the one-lane slice is built so far (--lanes 1)\n"
    assert not (tmp_path / "build").exists()


def fake_openroad(tmp_path, body):
    script = tmp_path / "fake_openroad"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


@pytest.fixture
def views(tmp_path):
    """The committed LEFs and empty GDS files of the lane's cells under a build folder."""
    build = tmp_path / "build"
    for instance in lane.INSTANCES:
        for kind in ("lef", "gds"):
            (build / kind).mkdir(parents=True, exist_ok=True)
        (build / "lef" / f"{instance.cell}.lef").write_text((ROOT / "lef" / f"{instance.cell}.lef").read_text())
        (build / "gds" / f"{instance.cell}.gds").write_bytes(b"")
    return build


def test_failed_route_names_its_error(tmp_path, views):
    openroad = fake_openroad(tmp_path, 'echo "[ERROR FLW-0001] detailed_route left 2 violations"\nexit 1\n')
    with pytest.raises(UcslicesError, match=r"OpenROAD failed on slice_1 \(\[ERROR FLW-0001\] detailed_route "
                                            r"left 2 violations\)"):
        slice_command.run(1, root=views, openroad=openroad)
    assert not (views / "lef" / "slice_1.lef").exists()
    assert not (views / "gds" / "slice_1.gds").exists()


def test_views_are_copied_after_a_clean_route(tmp_path, views):
    body = ('for kind in gds lef odb def; do echo "$kind" > "$SLICE_OUT/slice_1.$kind"; done\n'
            'grep -q "set abutted" "$SLICE_CORE"\n')
    slice_command.run(1, root=views, openroad=fake_openroad(tmp_path, body))
    assert (views / "lef" / "slice_1.lef").read_text() == "lef\n"
    assert (views / "gds" / "slice_1.gds").read_text() == "gds\n"
    assert (views / "cdl" / "slice_1.cdl").read_text() == lane.cdl(1)
    assert "module slice_1 (" in (views / "block" / "slice_1.v").read_text()


def test_route_that_writes_no_gds_fails(tmp_path, views):
    openroad = fake_openroad(tmp_path, 'echo lef > "$SLICE_OUT/slice_1.lef"\n')
    with pytest.raises(UcslicesError, match="OpenROAD wrote no .*slice_1.gds"):
        slice_command.run(1, root=views, openroad=openroad)


# netlists from the lane's description

def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "cells" / "slice_1.cdl").read_text() == lane.cdl(1)


def test_schematic_follows_each_cell_pin_order():
    text = lane.cdl(1)
    assert "Xbuffer delayed delayed_n buffered buffered_n VBN VBP VDD VSS ucml_buf2" in text
    # open pins get a net of their own, in lower case since SPICE ignores case
    assert "polarity_feed polarity_feedn ucml_xor2" in text


def test_schematic_with_other_pins_fails(tmp_path):
    for instance in lane.INSTANCES:
        (tmp_path / f"{instance.cell}.cdl").write_text((ROOT / "cells" / f"{instance.cell}.cdl").read_text())
    path = tmp_path / "ucml_buf2.cdl"
    path.write_text(path.read_text().replace("VBN VBP VDD VSS\n", "VBN VBP VDD VSS EXTRA\n", 1))
    with pytest.raises(UcslicesError, match="buffer connects .* but ucml_buf2's schematic has .*EXTRA"):
        lane.cdl(1, folder=tmp_path)


def test_verilog_leaves_supplies_and_feed_through_out():
    text = lane.verilog(1)
    assert "VDD" not in text.replace("VDDH", "")
    assert ".FEED()" in text and ".FEEDN()" in text
    assert "  input VBN;" in text and "  output ENECHO;" in text
