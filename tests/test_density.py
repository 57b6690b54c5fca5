import os
from pathlib import Path

import klayout.db as kdb
import pytest
from c4m.pdk import ihpsg13g2 as pdk

from ucslices import density
from ucslices.__main__ import main
from ucslices.density import lefdef
from ucslices.density.network import Segment, largest, sheet_resistance
from ucslices.errors import UcslicesError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "density"
STRAP = CASES / "strap.def"
LEF = CASES / "strap.lef"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def currents(tmp_path, near_ua, far_ua):
    path = tmp_path / "currents.csv"
    path.write_text(f"cell,pin,current_ua\nload_a,VDD,{near_ua}\nload_b,VDD,{far_ua}\n")
    return path


def run(tmp_path, currents_path, definition=STRAP, lef=LEF):
    return main(["density", str(definition), "--currents", str(currents_path), "--lef", str(lef),
                 "--tech-lef", str(TECH), "--nets", "VDD", "--report", str(tmp_path / "report.csv")])


def solve(tmp_path, near_ua, far_ua):
    return density.check(STRAP, [TECH, LEF], currents(tmp_path, near_ua, far_ua), nets=["VDD"],
                         out=lambda line: None)


# hand figures of the strap: fed at the pin's centre, x = 0.01 um, loads at 40 and 80 um
def test_strap_matches_hand_calculation(tmp_path):
    segments, drops, over = solve(tmp_path, 400, 300)
    library = lefdef.read_lef([TECH])
    per_um = sheet_resistance(library, "Metal3", 125.0) / 0.64
    near, far = 400e-6, 300e-6
    hand_drop = per_um * ((40.0 - 0.01) * (near + far) + 40.0 * far)
    assert drops["VDD"][0] == pytest.approx(hand_drop, rel=0.01)
    assert drops["VDD"][1].label == "far/VDD"
    by_start = {round(segment.start[0], 2): segment.current_ma for segment in segments}
    assert by_start[0.01] == pytest.approx(0.700, rel=0.01)
    assert by_start[40.0] == pytest.approx(0.300, rel=0.01)
    assert not over


def test_segment_just_past_its_limit_fails(tmp_path, capsys):
    # 0.64 um of Metal3 may carry 1.28 mA
    assert run(tmp_path, currents(tmp_path, 600, 681.3)) == 1
    assert "1 segments over their DC limit" in capsys.readouterr().err


def test_segment_just_under_its_limit_passes(tmp_path):
    assert run(tmp_path, currents(tmp_path, 600, 678.7)) == 0


def segment(current_ma, limit_ma):
    return Segment("VDD", "Metal1", (0, 0), (1, 0), 0.44, current_ma, limit_ma)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_ratio_in_either_order(order):
    # the one with more current has the lower ratio
    wide, narrow = segment(0.80, 2.0), segment(0.30, 0.44)
    found = largest([wide, narrow] if order == 0 else [narrow, wide])
    assert found is narrow


@pytest.mark.parametrize("near, far", [(400, 300), (300, 400)])
def test_largest_ratio_on_the_strap(tmp_path, near, far):
    segments, _, _ = solve(tmp_path, near, far)
    worst = largest(segments)
    assert worst.start[0] == pytest.approx(0.01)
    assert worst.current_ma == pytest.approx((near + far) / 1000, rel=1e-6)


def test_missing_def_fails(tmp_path, capsys):
    assert run(tmp_path, currents(tmp_path, 1, 1), definition=tmp_path / "none.def") == 1
    assert "none.def is missing" in capsys.readouterr().err


def test_missing_currents_file_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "none.csv") == 1
    assert "none.csv is missing" in capsys.readouterr().err


def test_cell_without_a_current_fails(tmp_path, capsys):
    path = tmp_path / "currents.csv"
    path.write_text("cell,pin,current_ua\nload_a,VDD,100\n")
    assert run(tmp_path, path) == 1
    assert "no current is given for load_b VDD" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["load_b,VDD,3O0", "load_b,VDD", "load_b,VDD,-5", "load_b,VDD,nan"])
def test_garbled_currents_line_fails(tmp_path, capsys, line):
    path = tmp_path / "currents.csv"
    path.write_text(f"cell,pin,current_ua\nload_a,VDD,100\n{line}\n")
    assert run(tmp_path, path) == 1
    assert "line 3" in capsys.readouterr().err


@pytest.mark.parametrize("good, bad", [
    ("( 100000 0 ) ;", "( 100000 O ) ;"),
    ("+ ROUTED Metal3 640", "+ ROUTED Metal3 64O"),
    ("+ FIXED ( 79760 -640 ) N", "+ FIXED ( 79760 -640 ) Q"),
    ("+ USE POWER\n", "+ USE POWER + STYLE 1\n"),
])
def test_garbled_def_line_fails(tmp_path, capsys, good, bad):
    text = STRAP.read_text()
    assert good in text
    broken = tmp_path / "strap.def"
    broken.write_text(text.replace(good, bad, 1))
    assert run(tmp_path, currents(tmp_path, 1, 1), definition=broken) == 1
    assert "strap.def, line" in capsys.readouterr().err


def test_garbled_lef_line_fails(tmp_path, capsys):
    broken = tmp_path / "strap.lef"
    broken.write_text(LEF.read_text().replace("RECT 0 0.32 0.48 0.96", "RECT 0 0.32 0.48", 1))
    assert run(tmp_path, currents(tmp_path, 1, 1), lef=broken) == 1
    assert "strap.lef, line" in capsys.readouterr().err


def test_load_off_the_strap_fails(tmp_path, capsys):
    moved = tmp_path / "strap.def"
    moved.write_text(STRAP.read_text().replace("( 79760 -640 )", "( 79760 5000 )"))
    assert run(tmp_path, currents(tmp_path, 1, 1), definition=moved) == 1
    assert "1 loads have no path to a feed (far/VDD)" in capsys.readouterr().err


def test_net_without_feed_fails(tmp_path, capsys):
    unfed = tmp_path / "strap.def"
    unfed.write_text(STRAP.read_text().replace("+ NET VDD +", "+ NET VDDX +"))
    assert run(tmp_path, currents(tmp_path, 1, 1), definition=unfed) == 1
    assert "no block pin feeds the net" in capsys.readouterr().err


# A cell with its VDD pin on Metal1 and Metal3 is joined through the stacks of its GDS.
TWO_LAYER = """MACRO stacked
  CLASS BLOCK ;
  SIZE 2.0 BY 1.0 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.28 2.0 0.72 ;
      LAYER Metal3 ;
        RECT 0 0.18 2.0 0.82 ;
    END
  END VDD
END stacked
END LIBRARY
"""


def stacked_gds(path, layers):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stacked")
    for name in layers:
        cell.shapes(layout.layer(*pdk.gds_layers[name])).insert(kdb.Box(905, 405, 1095, 595))
    layout.write(str(path))


@pytest.mark.parametrize("layers, message", [(["Via1", "Via2"], None), (["Via1"], "has no Via2 cut")])
def test_cell_stacks_from_gds(tmp_path, layers, message):
    lef = tmp_path / "stacked.lef"
    lef.write_text(TWO_LAYER)
    library = lefdef.read_lef([TECH, lef])
    stacked_gds(tmp_path / "stacked.gds", layers)
    stacks = density.CellStacks(str(tmp_path / "{cell}.gds"))
    macro = library.macros["stacked"]
    if message:
        with pytest.raises(UcslicesError, match=message):
            stacks(macro, macro.pins["VDD"], library)
    else:
        low, high, found = stacks(macro, macro.pins["VDD"], library)
        assert (low, high) == ("Metal1", "Metal3")
        assert found == [((pytest.approx(1.0), pytest.approx(0.5)), {"Via1": 1, "Via2": 1})]


def test_missing_cell_gds_fails(tmp_path):
    lef = tmp_path / "stacked.lef"
    lef.write_text(TWO_LAYER)
    library = lefdef.read_lef([TECH, lef])
    macro = library.macros["stacked"]
    with pytest.raises(UcslicesError, match="stacked.gds is missing"):
        density.CellStacks(str(tmp_path / "{cell}.gds"))(macro, macro.pins["VDD"], library)


# pdngen's generated via, as the echo block's DEF writes it
VIA_DEF = """VERSION 5.8 ;
DESIGN vias ;
UNITS DISTANCE MICRONS 1000 ;
VIAS 1 ;
    - via1_2 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 2  ;
END VIAS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 10000 0 )
      NEW Metal2 0 + SHAPE STRIPE ( 5000 0 ) via1_2 ;
END SPECIALNETS
END DESIGN
"""


def test_generated_via_of_two_cuts(tmp_path):
    path = tmp_path / "vias.def"
    path.write_text(VIA_DEF)
    design = lefdef.read_def(path, lefdef.read_lef([TECH]))
    via = design.vias["via1_2"]
    assert (via.cut, via.cuts) == ("Via1", 2)
    # two 0.19 um cuts 0.22 um apart, enclosed by 0.05 um and 0.125 um on Metal1
    assert via.pads["Metal1"][0] == pytest.approx((-0.35, -0.22, 0.35, 0.22))
    net = design.nets["VDD"]
    assert net.wires[0].rect == pytest.approx((0.0, -0.22, 10.0, 0.22))
    assert (net.vias[0].name, net.vias[0].x, net.vias[0].y) == ("via1_2", 5.0, 0.0)


def test_via_with_unknown_field_fails(tmp_path):
    path = tmp_path / "vias.def"
    path.write_text(VIA_DEF.replace("+ ROWCOL 1 2", "+ ROWCOL 1 2 + PATTERN 2_F"))
    with pytest.raises(UcslicesError, match="PATTERN is not read"):
        lefdef.read_def(path, lefdef.read_lef([TECH]))


STACKED_DEF = """VERSION 5.8 ;
DESIGN stacked ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
    - one stacked + FIXED ( 0 0 ) N ;
END COMPONENTS
PINS 1 ;
    - VDD + NET VDD + SPECIAL + USE POWER
      + PORT
        + LAYER Metal3 ( 0 180 ) ( 20 820 )
        + FIXED ( 0 0 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER ;
END SPECIALNETS
END DESIGN
"""


def test_current_drawn_on_metal1_passes_the_cell_stack(tmp_path):
    (tmp_path / "stacked.lef").write_text(TWO_LAYER)
    (tmp_path / "stacked.def").write_text(STACKED_DEF)
    (tmp_path / "currents.csv").write_text("cell,pin,current_ua\nstacked,VDD,300\n")
    stacked_gds(tmp_path / "stacked.gds", ["Via1", "Via2"])
    segments, drops, _ = density.check(tmp_path / "stacked.def", [TECH, tmp_path / "stacked.lef"],
                                       tmp_path / "currents.csv", nets=["VDD"],
                                       gds=str(tmp_path / "{cell}.gds"), out=lambda line: None)
    vias = [segment for segment in segments if segment.kind == "via"]
    assert len(vias) == 1
    assert vias[0].current_ma == pytest.approx(0.300, rel=1e-6)
    assert vias[0].limit_ma == pytest.approx(0.4)
    # two cuts of 20 ohm in series carry the whole current
    assert drops["VDD"][0] > 0.300e-3 * 40


def test_currents_from_two_files(tmp_path):
    extra = tmp_path / "extra.csv"
    extra.write_text("cell,pin,current_ua\nload_b,VDD,300\n")
    first = tmp_path / "first.csv"
    first.write_text("cell,pin,current_ua\nload_a,VDD,400\n")
    _, drops, _ = density.check(STRAP, [TECH, LEF], [first, extra], nets=["VDD"], out=lambda line: None)
    assert drops["VDD"][1].label == "far/VDD"


def test_cell_in_two_currents_files_fails(tmp_path):
    first = currents(tmp_path, 400, 300)
    again = tmp_path / "again.csv"
    again.write_text("cell,pin,current_ua\nload_b,VDD,300\n")
    with pytest.raises(UcslicesError, match="load_b VDD is given in another currents file too"):
        density.check(STRAP, [TECH, LEF], [first, again], nets=["VDD"], out=lambda line: None)
