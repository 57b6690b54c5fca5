import re

import pytest

from ucslices import template
from ucslices.template import TemplateError

TEXT = template.DEFAULT.read_text()


def write(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def replace(pattern, new):
    text, count = re.subn(pattern, new, TEXT, count=1, flags=re.M)
    assert count == 1, pattern
    return text


def test_default_loads():
    loaded = template.load()
    assert loaded.height == pytest.approx(3.78)
    assert loaded.tracks(loaded.height) == 9
    assert loaded.tracks(loaded.tall_height) == 18
    assert loaded.width_grid == pytest.approx(loaded.site_width)


def test_whole_heights_load(tmp_path):
    text = replace(r"^row = .*$", "row = 4.20")
    assert template.load(write(tmp_path, text)).tracks(4.20) == 10


@pytest.mark.parametrize("height", [3.785, 3.775, 3.99])
def test_height_off_the_track_grid_fails(tmp_path, height):
    text = replace(r"^row = .*$", f"row = {height}")
    with pytest.raises(TemplateError, match="whole number of 0.42 um tracks"):
        template.load(write(tmp_path, text))


def test_tall_height_off_the_track_grid_fails(tmp_path):
    text = replace(r"^tall = .*$", "tall = 7.565")
    with pytest.raises(TemplateError, match="height tall"):
        template.load(write(tmp_path, text))


def test_width_grid_of_two_sites_loads(tmp_path):
    text = replace(r"^grid = .*$", "grid = 0.96")
    assert template.load(write(tmp_path, text)).width_grid == pytest.approx(0.96)


@pytest.mark.parametrize("grid", [0.485, 0.475, 0.42, 0.72])
def test_width_grid_off_the_site_fails(tmp_path, grid):
    text = replace(r"^grid = .*$", f"grid = {grid}")
    with pytest.raises(TemplateError, match="not a multiple of the 0.48 um site"):
        template.load(write(tmp_path, text))


@pytest.mark.parametrize("key", ["width", "vbn", "nwell_overhang", "island_side_margin", "complement"])
def test_missing_key_fails(tmp_path, key):
    text = replace(rf"^{key} = .*$\n", "")
    with pytest.raises(TemplateError, match=f"missing key .*{key}"):
        template.load(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    text = TEXT.replace("[straps]", "[strap]")
    with pytest.raises(TemplateError, match=r"missing table \[straps\]"):
        template.load(write(tmp_path, text))


def test_other_kit_fails(tmp_path):
    text = replace(r'^kit = .*$', 'kit = "nokit"')
    with pytest.raises(TemplateError, match="nokit"):
        template.load(write(tmp_path, text))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="not valid TOML"):
        template.load(write(tmp_path, TEXT[: len(TEXT) // 2] + "\n[[["))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="cannot read"):
        template.load(tmp_path / "absent.toml")


def test_snap_width_rounds_up_to_the_grid():
    loaded = template.load()
    assert loaded.snap_width(8.23) == pytest.approx(8.64)
    assert loaded.snap_width(8.64) == pytest.approx(8.64)
    assert loaded.snap_width(8.641) == pytest.approx(9.12)
