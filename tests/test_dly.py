import pytest

from test_build import build_with_template
from test_lef import TEMPLATE, macro

from ucslices import template
from ucslices.build import build
from ucslices.cells import ucml_dly
from ucslices.errors import UcslicesError
from ucslices.layout.canvas import Drawing


@pytest.fixture(scope="module")
def pins(tmp_path_factory):
    _, lef_path = build("ucml_dly", root=tmp_path_factory.mktemp("dly"))
    return macro(lef_path.read_text())


def test_every_port_has_a_pin(pins):
    assert set(pins[2]) == set(ucml_dly.PORTS)


def test_data_pins_abut_ucml_buf(pins):
    width, _, found = pins
    true_y = TEMPLATE.track_y(TEMPLATE["data"]["true"])
    complement_y = TEMPLATE.track_y(TEMPLATE["data"]["complement"])
    for name, side, y in (("A", 0.0, true_y), ("AN", 0.0, complement_y),
                          ("Z", width, true_y), ("ZN", width, complement_y)):
        (rect,) = found[name]["Metal2"]
        assert (rect[1] + rect[3]) / 2 == pytest.approx(y)
        assert side in (rect[0], rect[2])


def test_controls_are_metal2_inside_the_block(pins):
    width, height, found = pins
    for name in ("FAST", "FASTN", "SLOW", "SLOWN"):
        assert list(found[name]) == ["Metal2"]
        (rect,) = found[name]["Metal2"]
        assert 0.0 < rect[0] < rect[2] < width and 0.0 < rect[1] < rect[3] < height


def test_bias_tracks_cross_the_block(pins):
    width, _, found = pins
    for name in ("VBN", "VBP"):
        y = TEMPLATE.track_y(TEMPLATE["tracks"][name.lower()])
        (rect,) = found[name]["Metal3"]
        assert (rect[0], rect[2]) == pytest.approx((0.0, width))
        assert (rect[1] + rect[3]) / 2 == pytest.approx(y)


@pytest.mark.parametrize("old, new", [("vbp = 6", "vbp = 7"), ("complement = 5", "complement = 4")])
def test_template_track_on_an_inner_track_fails(tmp_path, old, new):
    error = build_with_template(tmp_path, old, new, cell="ucml_dly")
    assert "ucml_dly: its inner Metal3 tracks clash with the template's tracks" in error


@pytest.mark.parametrize("net, left", [("FASTN", True), ("FAST", False)])
def test_end_contact_on_another_run_fails(net, left):
    drawing = Drawing("ucml_dly", template.load(), ucml_dly.PORTS)
    group = ucml_dly.Group(drawing, "TA FAST CF FAST TA VBN VSS VBN TA FASTN CS FASTN TA", 1.0)
    with pytest.raises(UcslicesError, match=f"end of a string is .*, not {net}"):
        group.end_contact(net, left=left)
    assert group.end_contact("FAST", left=True) == pytest.approx(group.x[0] - ucml_dly.END)
    assert group.end_contact("FASTN", left=False) == pytest.approx(group.x[-1] + ucml_dly.END)


@pytest.fixture(scope="module")
def drawn():
    loaded = template.load()
    drawing, _ = ucml_dly.draw(loaded)
    return loaded, drawing


@pytest.mark.parametrize("net", ["A", "AN", "Z", "ZN"])
def test_data_nets_run_on_both_data_tracks(drawn, net):
    loaded, drawing = drawn
    heights = {round((box[1] + box[3]) / 2, 3) for layer, name, box in drawing.boxes
               if layer == "Metal3" and name == net and box[2] - box[0] > 2.0}
    assert heights == {loaded.track_y(loaded["data"]["true"]), loaded.track_y(loaded["data"]["complement"])}


def test_twist_with_no_room_is_refused():
    loaded = template.load()
    drawing = Drawing("ucml_dly", loaded, ucml_dly.PORTS)
    drawing.shape("Metal2", "VSS", 0.0, 1.0, 30.0, 2.4)
    assert ucml_dly._place(drawing, 15.0, "A", "AN", "M", 1.26, 2.10, 1.68) is None


@pytest.mark.parametrize("rung", ["A", "AN"])
def test_twist_breaks_leave_each_net_whole(rung):
    # the left run of each net ends where the right run of the other begins, across the jog or the rung
    breaks = ucml_dly._breaks(10.0, rung, "A", "AN")
    jog = "AN" if rung == "A" else "A"
    assert breaks[jog] == pytest.approx((10.10, 9.90))
    assert sorted(breaks[rung]) == pytest.approx(sorted((10.0 + ucml_dly.NEAR, 10.0 - ucml_dly.FAR)) if rung == "A"
                                                 else sorted((10.0 - ucml_dly.NEAR, 10.0 + ucml_dly.FAR)))
