import os
import subprocess
import sys
from pathlib import Path

import pytest

from ucslices import build, template
from ucslices.errors import UcslicesError
from ucslices.layout import lef

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ucslices", *args], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600)


def build_with_template(tmp_path, old, new, *more, cell="ucml_buf"):
    """Build a cell with edits to the template, (old, new) each; it must fail and leave no LEF."""
    text = (ROOT / "ucslices" / "template.toml").read_text()
    for before, after in [(old, new), *more]:
        assert before in text, before
        text = text.replace(before, after)
    edited = tmp_path / "template.toml"
    edited.write_text(text)
    result = run(tmp_path, "--template", str(edited), "build", cell)
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0
    assert no_views(tmp_path)
    return result.stderr


def no_views(tmp_path):
    lef = tmp_path / "build" / "lef"
    return not lef.exists() or not any(lef.iterdir())


def test_unknown_cell_fails(tmp_path):
    result = run(tmp_path, "build", "ucml_nand9")
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0
    assert "ucml_nand9" in result.stderr
    assert no_views(tmp_path)


def test_other_kit_fails(tmp_path):
    result = run(tmp_path, "--kit", "nokit", "build", "ucml_buf")
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0
    assert "nokit" in result.stderr
    assert no_views(tmp_path)


def test_garbled_template_fails(tmp_path):
    assert "not valid TOML" in build_with_template(tmp_path, "[rails]", "[rails")


def test_missing_template_fails(tmp_path):
    result = run(tmp_path, "--template", str(tmp_path / "absent.toml"), "build", "ucml_buf")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert no_views(tmp_path)


def test_template_missing_key_fails(tmp_path):
    assert "missing key" in build_with_template(tmp_path, "vbn = 2\n", "")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    result = run(folder, "build", "ucml_buf")
    assert result.returncode == 0, result.stderr
    return folder / "build"


def test_build_writes_only_under_build(built):
    names = sorted(p.relative_to(built.parent).as_posix() for p in built.parent.rglob("*") if p.is_file())
    assert names == ["build/gds/ucml_buf.gds", "build/lef/ucml_buf.lef"]


def test_build_is_repeatable(built, tmp_path):
    again = run(tmp_path, "build", "ucml_buf")
    assert again.returncode == 0, again.stderr
    assert (tmp_path / "build/lef/ucml_buf.lef").read_text() == (built / "lef/ucml_buf.lef").read_text()


def test_nwell_edge_too_low_for_the_nmos_row_fails(tmp_path):
    error = build_with_template(tmp_path, "nwell_edge = 2.20", "nwell_edge = 2.10")
    assert "NMOS row top" in error


def test_nwell_edge_too_high_for_the_pmos_row_fails(tmp_path):
    error = build_with_template(tmp_path, "nwell_edge = 2.20", "nwell_edge = 2.50")
    assert "PMOS row bottom" in error


@pytest.mark.parametrize("old, new, error", [
    ("[rails]\nlayer = \"Metal1\"\nwidth = 0.44", "[rails]\nlayer = \"Metal1\"\nwidth = 0", "[rails] width = 0 um"),
    ("vbn = 2", "vbn = 9", "[tracks] vbn = 9 puts its track at 3.780 um"),
    ("nwell_edge = 2.20", "nwell_edge = \"high\"", "[wells.block] nwell_edge = 'high' is not a finite number"),
])
def test_template_value_out_of_range_fails(tmp_path, old, new, error):
    assert error in build_with_template(tmp_path, old, new)


def test_template_that_leaves_no_room_for_a_shape_fails(tmp_path):
    # track 7 is inside the row, but ucml_buf's VBN contact sits below it
    error = build_with_template(tmp_path, "vbn = 2\nvbp = 6", "vbn = 7\nvbp = 3",
                                ("feed_true = 3\nfeed_complement = 4", "feed_true = 4\nfeed_complement = 5"))
    assert "ucml_buf: the template leaves no room for the Metal2 shape of VBN" in error


@pytest.mark.parametrize("box", [(0.0, 0.0, 0.0, 1.0), (0.0, 1.0, 1.0, 0.995), (1.0, 0.0, 0.995, 1.0)])
def test_empty_shape_fails(box):
    from ucslices.layout.canvas import Drawing

    drawing = Drawing("box", template.load(), ["VSS"])
    with pytest.raises(UcslicesError, match="box: the template leaves no room for the Metal1 shape of VSS"):
        drawing.shape("Metal1", "VSS", *box)
    drawing.shape("Metal1", "VSS", 0.0, 0.0, 0.005, 0.005)


def views(root):
    return {path.relative_to(root).as_posix(): path.read_bytes() for path in root.rglob("*") if path.is_file()}


@pytest.fixture
def old_pair(tmp_path):
    root = tmp_path / "build"
    build.build("ucml_buf", root=root)
    pair = views(root)
    assert sorted(pair) == ["gds/ucml_buf.gds", "lef/ucml_buf.lef"]
    # a template whose build gives another GDS, so a half-replaced pair shows
    edited = tmp_path / "template.toml"
    edited.write_text((ROOT / "ucslices" / "template.toml").read_text().replace("vbp = 6", "vbp = 7"))
    return root, pair, edited


def test_failed_lef_step_keeps_the_old_pair(old_pair, monkeypatch):
    root, pair, edited = old_pair

    def fail(*args, **kwargs):
        raise lef.LefError("no LEF this time")

    monkeypatch.setattr(lef, "write", fail)
    with pytest.raises(lef.LefError):
        build.build("ucml_buf", template_path=edited, root=root)
    assert views(root) == pair


def test_interrupted_lef_step_keeps_the_old_pair(old_pair, monkeypatch):
    root, pair, edited = old_pair
    write = lef.write

    def interrupt(*args, **kwargs):
        write(*args, **kwargs)
        raise KeyboardInterrupt

    monkeypatch.setattr(lef, "write", interrupt)
    with pytest.raises(KeyboardInterrupt):
        build.build("ucml_buf", template_path=edited, root=root)
    assert views(root) == pair


def test_failed_lef_rename_leaves_no_pair(old_pair, monkeypatch):
    root, pair, edited = old_pair
    replace = os.replace

    def fail_on_lef(source, target):
        if str(target).endswith(".lef"):
            raise OSError(28, "No space left on device", str(target))
        replace(source, target)

    monkeypatch.setattr(os, "replace", fail_on_lef)
    with pytest.raises(UcslicesError, match="ucml_buf.lef: cannot write"):
        build.build("ucml_buf", template_path=edited, root=root)
    assert views(root) == {}


def test_new_pair_replaces_the_old(old_pair):
    root, pair, edited = old_pair
    build.build("ucml_buf", template_path=edited, root=root)
    now = views(root)
    assert sorted(now) == sorted(pair)
    assert all(now[name] != pair[name] for name in pair)


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    root = tmp_path_factory.mktemp("xor2") / "build"
    build.build("ucml_xor2", root=root)
    return lef.read(root / "gds" / "ucml_xor2.gds", "ucml_xor2")


def um(value):
    return round(value / 1000, 3)


def test_xor2_data_pins_meet_ucml_buf_by_abutment(xor2):
    size, pins, _ = xor2
    loaded = template.load()
    width = um(size.width())
    for net, edge, y in (("A", 0.0, loaded.track_y(3)), ("AN", 0.0, loaded.track_y(5)),
                         ("Z", width, loaded.track_y(3)), ("ZN", width, loaded.track_y(5))):
        (box,) = pins[net]["Metal2"]
        assert edge in (um(box.left), um(box.right)), net
        assert um(box.center().y) == pytest.approx(y), net


def test_xor2_feed_through_enters_and_leaves_on_its_tracks(xor2):
    size, pins, _ = xor2
    loaded = template.load()
    for net, key in (("FEED", "feed_true"), ("FEEDN", "feed_complement")):
        left, right = sorted(pins[net]["Metal3"], key=lambda box: box.left)
        assert left.left == 0 and right.right == size.width()
        for box in (left, right):
            assert um(box.center().y) == pytest.approx(loaded.track_y(loaded["tracks"][key]))


def test_xor2_feed_through_is_twisted_inside(xor2):
    _, pins, obstructions = xor2
    loaded = template.load()
    low = loaded.track_y(loaded["tracks"]["feed_true"])
    # between its two edge pieces each feed net runs on the other's track
    inner = [polygon.bbox() for polygon in obstructions["Metal3"]
             if um(polygon.bbox().center().y) == pytest.approx(low) and polygon.bbox().left > 0
             and polygon.bbox().width() > 5000]
    feed_right = max(box.left for box in pins["FEED"]["Metal3"])
    assert any(box.right <= feed_right for box in inner)


def test_xor2_switch_inputs_are_metal2_block_pins(xor2):
    _, pins, _ = xor2
    assert sorted(pins["B"]) == sorted(pins["BN"]) == ["Metal2"]


def test_xor2_feed_through_on_tracks_apart_fails(tmp_path):
    edited = tmp_path / "template.toml"
    edited.write_text(template.DEFAULT.read_text().replace("feed_complement = 4", "feed_complement = 5"))
    with pytest.raises(UcslicesError, match="ucml_xor2: FEED and FEEDN must be on adjacent tracks between "
                                            "VBN and VBP for their twist, not at 1.26 um and 2.1 um"):
        build.build("ucml_xor2", template_path=edited, root=tmp_path / "build")
    assert no_views(tmp_path)


def test_xor2_twists_are_the_feed_share_apart():
    from ucslices.cells import ucml_xor2
    one, two = ucml_xor2._twist_places(30.0, [(0.0, 5.0)], [(0.0, 6.0)], 20.0)
    assert two - one == pytest.approx((1 - ucml_xor2.FEED_LOW_SHARE) * 30.0)
    assert one - ucml_xor2.RUNG_HALF > 5.0


def test_xor2_twists_with_no_room_are_refused():
    from ucslices.cells import ucml_xor2
    assert ucml_xor2._twist_places(30.0, [(2.0, 28.0)], [], 20.0) is None


def test_xor2_inputs_stay_off_metal3():
    from ucslices.cells import ucml_xor2
    drawing, _ = ucml_xor2.draw(template.load())
    assert not [box for layer, net, box in drawing.boxes if layer == "Metal3" and net in ("A", "AN")]
