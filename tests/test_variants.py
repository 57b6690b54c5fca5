from pathlib import Path

import klayout.db as kdb
import pytest

from ucslices import build, template
from ucslices.cells import ucml_xor2
from ucslices.errors import UcslicesError
from ucslices.layout import lef
from ucslices.layout.canvas import BlockFrame, gate_contact_reach
from ucslices.layout.minimum import MinBlockFrame

CELLS = ["ucml_buf", "iso_lo", "ls_up"]
# ucml_dly's own Metal3 crosses most of the cell
TWISTED = ["ucml_xor2", "ucml_dly"]
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    root = tmp_path_factory.mktemp("variants") / "build"
    for cell in CELLS + TWISTED:
        build.build(cell, root=root, variant="min")
    return root


def test_variant_writes_only_its_own_views(variants):
    names = sorted(path.relative_to(variants).as_posix() for path in variants.rglob("*") if path.is_file())
    assert names == sorted(f"variants/{cell}_min.{kind}" for cell in CELLS + TWISTED for kind in ("cdl", "gds", "lef"))


@pytest.mark.parametrize("cell", CELLS + TWISTED)
def test_outline_is_the_extent_of_the_drawing(variants, cell):
    layout = kdb.Layout()
    layout.read(str(variants / "variants" / f"{cell}_min.gds"))
    top = layout.cell(f"{cell}_min")
    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(*lef.BOUNDARY))).bbox()
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary == top.bbox()


@pytest.mark.parametrize("cell", CELLS)
def test_variant_has_no_tracks_and_every_port_pinned(variants, cell):
    # Metal3 is left only to a cell's own wiring, such as ucml_buf's AN hop
    size, pins, obstructions = lef.read(variants / "variants" / f"{cell}_min.gds", f"{cell}_min")
    module = build.generator(cell)
    assert sorted(pins) == sorted(module.LEF_PORTS)
    assert all(set(layers) <= {"Metal1", "Metal2"} for layers in pins.values())
    assert all(shape.bbox().width() < size.width() / 2 for shape in obstructions["Metal3"])


@pytest.mark.parametrize("cell", TWISTED)
def test_routed_variant_has_no_tracks_and_its_own_ports_pinned(variants, cell):
    # tracks and straps run edge to edge, and the cell's own Metal3 stays clear of both sides
    size, pins, obstructions = lef.read(variants / "variants" / f"{cell}_min.gds", f"{cell}_min")
    module = build.generator(cell)
    ports = [port for port in module.LEF_PORTS if port not in getattr(module, "TRACK_PORTS", ())]
    assert sorted(pins) == sorted(ports)
    assert all(set(layers) <= {"Metal1", "Metal2"} for layers in pins.values())
    space = 210
    assert all(shape.bbox().left >= size.left + space and shape.bbox().right <= size.right - space
               for shape in obstructions["Metal3"])


def test_xor2_variant_leaves_out_the_feed_through(variants):
    text = (variants / "variants" / "ucml_xor2_min.cdl").read_text()
    own = (build.SCHEMATICS / "ucml_xor2.cdl").read_text()
    lines = text.splitlines()
    assert "without FEED and FEEDN" in lines[0]
    assert ".SUBCKT ucml_xor2_min A AN B BN Z ZN VBN VBP VDD VSS" in lines
    assert "*.PININFO A:I AN:I B:I BN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B" in lines
    devices = [line for line in own.splitlines() if line[:1] in ("M", "m")]
    assert devices and [line for line in lines if line[:1] in ("M", "m")] == devices
    lef_text = (variants / "variants" / "ucml_xor2_min.lef").read_text()
    assert "FEED" not in lef_text


def test_xor2_variant_tie_clears_the_tail_gate_contact(variants):
    # Cnt.e (0.14 um) and Gat.d (0.07 um) from the tail's gate contact under the row to the tie, in nm
    layout = kdb.Layout()
    layout.read(str(variants / "variants" / "ucml_xor2_min.gds"))
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
    contacts = kdb.Region(top.begin_shapes_rec(layout.layer(6, 0)))
    tie = min((polygon.bbox() for polygon in activ.each()), key=lambda box: box.bottom)
    contact = min((polygon.bbox() for polygon in (contacts & poly).each()), key=lambda box: box.bottom)
    pad = next(polygon.bbox() for polygon in poly.each() if polygon.bbox().contains(contact.center()))
    assert contact.bottom - tie.top == 140
    assert pad.bottom - tie.top >= 70


@pytest.mark.parametrize("cell", TWISTED)
def test_normal_build_keeps_its_committed_lef(tmp_path, cell):
    _, lef_path = build.build(cell, root=tmp_path)
    assert lef_path.read_text() == (ROOT / "lef" / f"{cell}.lef").read_text()


def test_gate_contact_at_the_limit_passes_the_block_frame():
    frame = BlockFrame(template.load())
    frame.clear_gate_contact(frame.vss_y + frame.tap / 2 + gate_contact_reach())
    # a contact's half and Cnt.e, or its pad's half and Gat.d
    assert gate_contact_reach() == pytest.approx(0.22)


def test_gate_contact_just_inside_the_limit_fails_the_block_frame():
    frame = BlockFrame(template.load())
    with pytest.raises(UcslicesError, match="too close to the VSS tie"):
        frame.clear_gate_contact(frame.vss_y + frame.tap / 2 + gate_contact_reach() - 0.005)


@pytest.mark.parametrize("heights", [(0.52, 0.90), (0.90, 0.52)])
def test_minimum_frame_tie_goes_below_the_lowest_gate_contact(heights):
    frame = MinBlockFrame(template.load())
    assert frame.vss_y == pytest.approx(0.155)
    for y in heights:
        frame.clear_gate_contact(y)
    assert frame.vss_y == pytest.approx(0.52 - gate_contact_reach() - frame.tap / 2)
    assert frame.vss_y == pytest.approx(ucml_xor2.TAIL_GATE_Y - 0.37)


def test_minimum_frame_tie_stays_under_a_high_gate_contact():
    frame = MinBlockFrame(template.load())
    frame.clear_gate_contact(0.90)
    assert frame.vss_y == pytest.approx(0.155)


def test_variant_schematic_is_the_cells_own_under_its_name(variants):
    text = (variants / "variants" / "ucml_buf_min.cdl").read_text()
    own = (build.SCHEMATICS / "ucml_buf.cdl").read_text()
    assert text.splitlines()[0].startswith("* ucml_buf_min:")
    assert "python -m ucslices build ucml_buf --variant min" in text.splitlines()[0]
    assert text.splitlines()[1:] == own.replace(".SUBCKT ucml_buf ", ".SUBCKT ucml_buf_min ").splitlines()


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no variant 'max'"):
        build.build("ucml_buf", root=tmp_path, variant="max")
    assert not (tmp_path / "variants").exists()


@pytest.mark.parametrize("text, error", [
    (None, "cannot read the schematic"),
    ("* no subcircuit\n", "found 0"),
    (".SUBCKT ucml_buf A\n.ENDS\n.SUBCKT ucml_buf A\n.ENDS\n", "found 2"),
    (".SUBCKT ucml_buffer A\n.ENDS\n", "found 0"),
])
def test_bad_schematic_fails(tmp_path, text, error):
    path = tmp_path / "ucml_buf.cdl"
    if text is not None:
        path.write_text(text)
    with pytest.raises(UcslicesError, match=error):
        build._renamed_schematic(path, "ucml_buf", "min")


@pytest.mark.parametrize("text, error", [
    (".SUBCKT cell A FEED\n.ENDS\n", "no port FEEDN"),
    (".SUBCKT cell A FEED FEEDN\nR1 A FEED 1k\n.ENDS\n", "FEED must be a bare port, but R1 uses it"),
    (".SUBCKT cell A FEED FEEDN\nM1 FEEDN A A A nmos\n.ENDS\n", "FEEDN must be a bare port"),
    (".SUBCKT cell A FEED FEEDN\nM1 A A\n+ A A nmos\n.ENDS\n", "a continued line"),
])
def test_schematic_that_uses_a_dropped_port_fails(tmp_path, text, error):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    with pytest.raises(UcslicesError, match=error):
        build._renamed_schematic(path, "cell", "min", ("FEED", "FEEDN"))


def test_dropped_ports_leave_the_rest_alone(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text("* cell: FEED crosses on Metal3\n.SUBCKT cell A FEED Y FEEDN\n*.PININFO A:I FEED:B Y:O FEEDN:B\n"
                    "M1 Y A VSS VSS nmos w=1u\n.ENDS\n")
    text = build._renamed_schematic(path, "cell", "min", ("FEED", "FEEDN"))
    assert text.splitlines()[1:] == ["* cell: FEED crosses on Metal3", ".SUBCKT cell_min A Y", "*.PININFO A:I Y:O",
                                     "M1 Y A VSS VSS nmos w=1u", ".ENDS"]
