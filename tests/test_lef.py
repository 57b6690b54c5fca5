import re

import klayout.db as kdb
import pytest

from ucslices import template
from ucslices.build import build
from ucslices.cells import ucml_buf
from ucslices.layout import lef
from ucslices.layout.lef import LefError

TEMPLATE = template.load()


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    return build("ucml_buf", root=root)


def macro(text):
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    pins = {}
    for name, body in re.findall(r"  PIN (\w+)\n(.*?)\n  END \1", text, re.S):
        layers = {}
        for layer, rects in re.findall(r"LAYER (\w+) ;\n((?:\s+RECT .*\n?)+)", body):
            layers[layer] = [tuple(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", rects)]
        pins[name] = layers
    return float(size[1]), float(size[2]), pins


def gds_boundary(path):
    layout = kdb.Layout()
    layout.read(str(path))
    box = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox()
    return box.width() / 1000, box.height() / 1000


def test_size_is_the_drawn_boundary(views):
    gds_path, lef_path = views
    width, height = gds_boundary(gds_path)
    lef_width, lef_height = macro(lef_path.read_text())[:2]
    assert (lef_width, lef_height) == pytest.approx((width, height))
    assert lef_height == pytest.approx(TEMPLATE.height)
    assert lef_width / TEMPLATE.width_grid == pytest.approx(round(lef_width / TEMPLATE.width_grid))


def test_pins_sit_where_the_template_puts_them(views):
    gds_path, lef_path = views
    width, height, pins = macro(lef_path.read_text())
    assert set(pins) == set(ucml_buf.PORTS)

    true_y = TEMPLATE.track_y(TEMPLATE["data"]["true"])
    complement_y = TEMPLATE.track_y(TEMPLATE["data"]["complement"])
    for name, side, y in (("A", 0.0, true_y), ("AN", 0.0, complement_y),
                          ("Z", width, true_y), ("ZN", width, complement_y)):
        (rect,) = pins[name]["Metal2"]
        assert (rect[1] + rect[3]) / 2 == pytest.approx(y)
        assert side in (rect[0], rect[2])

    for name, key in (("VBN", "vbn"), ("VBP", "vbp")):
        (rect,) = pins[name]["Metal3"]
        assert (rect[1] + rect[3]) / 2 == pytest.approx(TEMPLATE.track_y(TEMPLATE["tracks"][key]))
        assert (rect[0], rect[2]) == pytest.approx((0.0, width))

    for name, y in (("VSS", 0.0), ("VDD", height)):
        (rail,) = pins[name]["Metal1"]
        assert rail[3] - rail[1] == pytest.approx(TEMPLATE["rails"]["width"])
        assert (rail[1] + rail[3]) / 2 == pytest.approx(y)
        (strap,) = pins[name]["Metal3"]
        assert strap[3] - strap[1] == pytest.approx(TEMPLATE["straps"]["width"])


def test_every_metal_is_a_pin_or_obstruction(views):
    gds_path, lef_path = views
    text = lef_path.read_text()
    obstruction = text.split("  OBS\n")[1]
    for layer in ("Metal1", "Metal2", "Metal3"):
        assert f"LAYER {layer} ;" in obstruction


def test_truncated_gds_fails(views, tmp_path):
    gds_path, _ = views
    broken = tmp_path / "broken.gds"
    broken.write_bytes(gds_path.read_bytes()[:2000])
    with pytest.raises(LefError, match="cannot read GDS"):
        lef.write(broken, tmp_path / "out.lef", "ucml_buf", ucml_buf.LEF_PORTS)
    assert not (tmp_path / "out.lef").exists()


def edited(gds_path, tmp_path, change):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    change(layout, layout.top_cell())
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def test_missing_boundary_fails(views, tmp_path):
    path = edited(views[0], tmp_path, lambda l, c: c.shapes(l.layer(189, 4)).clear())
    with pytest.raises(LefError, match="prBoundary"):
        lef.write(path, tmp_path / "out.lef", "ucml_buf", ucml_buf.LEF_PORTS)


def test_unlabelled_pin_fails(views, tmp_path):
    path = edited(views[0], tmp_path, lambda l, c: c.shapes(l.layer(10, 25)).clear())
    with pytest.raises(LefError, match="labels"):
        lef.write(path, tmp_path / "out.lef", "ucml_buf", ucml_buf.LEF_PORTS)


def test_port_without_pin_fails(views, tmp_path):
    ports = dict(ucml_buf.LEF_PORTS, EXTRA=("INPUT", "SIGNAL"))
    with pytest.raises(LefError, match="no pin shape for EXTRA"):
        lef.write(views[0], tmp_path / "out.lef", "ucml_buf", ports)


def test_wrong_cell_name_fails(views, tmp_path):
    with pytest.raises(LefError, match="no cell"):
        lef.write(views[0], tmp_path / "out.lef", "ucml_xor2", ucml_buf.LEF_PORTS)
