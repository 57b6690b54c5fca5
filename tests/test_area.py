import json

import pytest

from ucslices import area
from ucslices.cells import GENERATORS
from ucslices.errors import UcslicesError

CELLS = [*GENERATORS, *area.SLICES]
KIT = {"sg13g2_buf_1": 7.26, "sg13g2_xor2_1": 14.52, "sg13g2_dlygate4sd3_1": 16.33,
       "sg13g2_nor2b_1": 9.07, "sg13g2_LevelUp": 95.19}

DOC = f"""# Area

Text before.

{area.BEGIN}
old table
{area.END}

Text after.
"""


def report(cells, value=50.0):
    checks = {check: {"items": [{"name": cell, "status": "pass", "text": ""} for cell in cells]}
              for check in ("drc", "lvs")}
    return {"figures": {f"{cell}.area_um2": value for cell in cells}, "checks": checks}


def write(tmp_path, name, content):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


@pytest.fixture
def inputs(tmp_path):
    return {
        "main": report(CELLS, 60.0),
        "variants": report(["ucml_buf_min", "iso_lo_min"], 40.0),
        "config": '[library]\ncells = ["ucml_buf_min", "iso_lo_min"]\n',
        "limits": '[[goal]]\nfigure = "ls_up.area_um2"\nmax = 50\n',
        "doc": DOC,
    }


def run(tmp_path, inputs, monkeypatch):
    monkeypatch.setattr(area, "kit_areas", lambda names, pdk_root=None: KIT)
    paths = {key: write(tmp_path, f"{key}.{'json' if key in ('main', 'variants') else 'txt'}", value)
             for key, value in inputs.items()}
    lines, without = area.run(paths["main"], paths["variants"], config=paths["config"], limits=paths["limits"],
                              doc=paths["doc"])
    return lines, without, paths["doc"].read_text()


def test_table_rows_and_doc(tmp_path, inputs, monkeypatch):
    lines, without, doc = run(tmp_path, inputs, monkeypatch)
    rows = {line.split(" | ")[0].strip("| "): line for line in lines if line.startswith("| ") and "---" not in line}
    assert rows["ucml_buf"] == "| ucml_buf | 60.00 | 40.00 | 20.00 | sg13g2_buf_1 | 7.26 | 8.3 |  |"
    assert rows["ls_up"] == "| ls_up | 60.00 | not built yet |  | sg13g2_LevelUp | 95.19 | 0.6 | 50 |"
    assert rows["slice_1"].startswith("| slice_1 | 60.00 | none, tiled |")
    assert sorted(without) == sorted(set(GENERATORS) - {"ucml_buf", "iso_lo"})
    assert doc.splitlines()[0] == area.NOTE
    assert "old table" not in doc and "Text before." in doc and doc.endswith("Text after.\n")


def test_rewriting_a_written_doc_changes_nothing(tmp_path, inputs, monkeypatch):
    _, _, first = run(tmp_path, inputs, monkeypatch)
    inputs["doc"] = first
    _, _, second = run(tmp_path, inputs, monkeypatch)
    assert second == first


@pytest.mark.parametrize("which, cell", [("main", "ucml_dly"), ("main", "slice_1"), ("variants", "iso_lo_min")])
def test_missing_figure_fails(tmp_path, inputs, monkeypatch, which, cell):
    del inputs[which]["figures"][f"{cell}.area_um2"]
    with pytest.raises(UcslicesError, match=f"no figure {cell}.area_um2"):
        run(tmp_path, inputs, monkeypatch)


@pytest.mark.parametrize("garbled", ["{", "[]", '{"figures": {}}', ""])
def test_garbled_report_fails(tmp_path, inputs, monkeypatch, garbled):
    inputs["variants"] = garbled
    with pytest.raises(UcslicesError, match="not a signoff report"):
        run(tmp_path, inputs, monkeypatch)


@pytest.mark.parametrize("value", ["54.4", None, float("nan"), -1.0, 0, True])
def test_garbled_figure_fails(tmp_path, inputs, monkeypatch, value):
    inputs["main"]["figures"]["ls_up.area_um2"] = value
    with pytest.raises(UcslicesError, match="is not an area"):
        run(tmp_path, inputs, monkeypatch)


def test_missing_report_fails(tmp_path, inputs, monkeypatch):
    monkeypatch.setattr(area, "kit_areas", lambda names, pdk_root=None: KIT)
    with pytest.raises(UcslicesError, match="cannot read signoff's report"):
        area.run(tmp_path / "absent.json", tmp_path / "absent.json", doc=tmp_path / "doc.md")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_cell_that_failed_a_check_fails(tmp_path, inputs, monkeypatch, check):
    inputs["variants"]["checks"][check]["items"].append({"name": "iso_lo_min/M1.a", "status": "fail", "text": ""})
    with pytest.raises(UcslicesError, match=f"{check} of iso_lo_min did not pass"):
        run(tmp_path, inputs, monkeypatch)


def test_cell_that_failed_lvs_in_the_main_run_fails(tmp_path, inputs, monkeypatch):
    inputs["main"]["checks"]["lvs"]["items"][0]["status"] = "fail"
    cell = inputs["main"]["checks"]["lvs"]["items"][0]["name"]
    with pytest.raises(UcslicesError, match=f"lvs of {cell} did not pass"):
        run(tmp_path, inputs, monkeypatch)


def test_drc_of_the_main_run_does_not_hold_back_an_area(tmp_path, inputs, monkeypatch):
    inputs["main"]["checks"]["drc"]["items"].append({"name": "slice_1/M3.b", "status": "fail", "text": ""})
    lines, _, _ = run(tmp_path, inputs, monkeypatch)
    assert any(line.startswith("| slice_1 | 60.00 |") for line in lines)


def test_run_without_lvs_fails(tmp_path, inputs, monkeypatch):
    del inputs["main"]["checks"]["lvs"]
    with pytest.raises(UcslicesError, match="no lvs check"):
        run(tmp_path, inputs, monkeypatch)


def test_cell_not_judged_fails(tmp_path, inputs, monkeypatch):
    inputs["main"]["checks"]["lvs"]["items"] = [item for item in inputs["main"]["checks"]["lvs"]["items"]
                                                if item["name"] != "ucml_xor2"]
    with pytest.raises(UcslicesError, match="lvs did not judge ucml_xor2"):
        run(tmp_path, inputs, monkeypatch)


@pytest.mark.parametrize("doc", ["# Area\n", f"{area.END}\n{area.BEGIN}\n", f"{area.BEGIN}\n{area.BEGIN}\n{area.END}\n"])
def test_doc_without_its_markers_fails(tmp_path, inputs, monkeypatch, doc):
    inputs["doc"] = doc
    with pytest.raises(UcslicesError, match="needs one line"):
        run(tmp_path, inputs, monkeypatch)


LEF = """MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1
MACRO sg13g2_buf_16
  SIZE 12.96 BY 3.78 ;
END sg13g2_buf_16
MACRO sg13g2_odd
  CLASS CORE ;
END sg13g2_odd
"""


def test_kit_area_from_the_lef():
    assert area.lef_area(LEF, "sg13g2_buf_1", "kit.lef") == pytest.approx(7.2576)
    assert area.lef_area(LEF, "sg13g2_buf_16", "kit.lef") == pytest.approx(48.9888)


@pytest.mark.parametrize("macro, error", [("sg13g2_buf_2", "no MACRO sg13g2_buf_2"),
                                          ("sg13g2_odd", "no readable SIZE")])
def test_kit_cell_missing_from_the_lef_fails(macro, error):
    with pytest.raises(UcslicesError, match=error):
        area.lef_area(LEF, macro, "kit.lef")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UcslicesError, match="PDK_ROOT is not set"):
        area.kit_areas(["sg13g2_buf_1"])


def test_kit_areas_against_their_sizes():
    # 1.92 x 3.78, 3.84 x 3.78 and the 4.75 um by 20.04 um extent of the I/O library's cell
    found = area.kit_areas(["sg13g2_buf_1", "sg13g2_xor2_1", "sg13g2_LevelUp"])
    assert found == pytest.approx({"sg13g2_buf_1": 7.2576, "sg13g2_xor2_1": 14.5152, "sg13g2_LevelUp": 95.19})
