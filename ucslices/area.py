"""python -m ucslices area: the table of cell areas in doc/area.md."""

import json
import math
import os
import re
import tomllib
from pathlib import Path

from .cells import GENERATORS
from .errors import UcslicesError

MAIN = Path("build/signoff/ucslices/report.json")
VARIANTS = Path("build/signoff/variants/report.json")
VARIANT_CONFIG = Path("signoff/variants.toml")
LIMITS = Path("signoff/ucslices.limits.toml")
DOC = Path("doc/area.md")

NOTE = "<!-- The table of figures in this file is written by python -m ucslices area; the text is not. -->"
BEGIN = "<!-- table: python -m ucslices area -->"
END = "<!-- end of table -->"

# the kit cell nearest to each built cell
KIT_CELLS = {
    "ucml_buf": "sg13g2_buf_1",
    "ucml_buf2": "sg13g2_buf_1",
    "ucml_xor2": "sg13g2_xor2_1",
    "ucml_dly": "sg13g2_dlygate4sd3_1",
    "iso_lo": "sg13g2_nor2b_1",
    "ls_up": "sg13g2_LevelUp",
}
ORDER = ["ucml_buf", "ucml_buf2", "ucml_xor2", "ucml_dly", "iso_lo", "ls_up"]
SLICES = ["slice_1"]

STDCELL_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# The kit's level shifter is an I/O cell with no LEF, so its extent comes from the GDS.
IO_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
IO_CELLS = {"sg13g2_LevelUp"}


def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read signoff's report ({error.strerror})") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise UcslicesError(f"{path}: not a signoff report ({error.msg} at line {error.lineno})") from None
    if not (isinstance(report, dict) and isinstance(report.get("figures"), dict)
            and isinstance(report.get("checks"), dict)):
        raise UcslicesError(f"{path}: not a signoff report (no figures or checks)")
    return report


def area(report, path, cell, checks=("drc", "lvs")):
    """CELL.area_um2 of a report, for a cell that passed the given checks in that run."""
    for check in checks:
        items = report["checks"].get(check, {}).get("items")
        if not isinstance(items, list):
            raise UcslicesError(f"{path}: the run has no {check} check, so {cell}'s area is not signed off")
        own = [item for item in items if isinstance(item, dict)
               and (item.get("name") == cell or str(item.get("name", "")).startswith(f"{cell}/"))]
        if not own:
            raise UcslicesError(f"{path}: {check} did not judge {cell}")
        failed = [item["name"] for item in own if item.get("status") != "pass"]
        if failed:
            raise UcslicesError(f"{path}: {check} of {cell} did not pass ({', '.join(failed)})")
    name = f"{cell}.area_um2"
    if name not in report["figures"]:
        raise UcslicesError(f"{path}: no figure {name}")
    value = report["figures"][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise UcslicesError(f"{path}: {name} = {value!r} is not an area")
    return float(value)


def configured_variants(path=VARIANT_CONFIG):
    try:
        config = tomllib.loads(Path(path).read_text())
        return list(config["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise UcslicesError(f"{path}: cannot read the variants' cells ({error})") from None


def goals(path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UcslicesError(f"{path}: cannot read the goals ({error})") from None
    return {goal["figure"]: goal["max"] for goal in limits.get("goal", []) if "max" in goal}


def lef_area(text, macro, path):
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not match:
        raise UcslicesError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise UcslicesError(f"{path}: MACRO {macro} has no readable SIZE") from None
    return width * height


def gds_area(path, name):
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UcslicesError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(name):
        raise UcslicesError(f"{path}: no cell {name}")
    extent = layout.cell(name).dbbox()
    return extent.width() * extent.height()


def kit_areas(names, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UcslicesError("PDK_ROOT is not set")
    lef = Path(pdk_root) / STDCELL_LEF
    try:
        text = lef.read_text()
    except OSError as error:
        raise UcslicesError(f"{lef}: cannot read the kit's LEF ({error.strerror})") from None
    return {name: gds_area(Path(pdk_root) / IO_GDS, name) if name in IO_CELLS else lef_area(text, name, lef)
            for name in sorted(set(names))}


def _um2(value):
    return "" if value is None else f"{value:.2f}"


def table(main, main_path, variants, variants_path, configured, kit, limits):
    """Rows of the area table, and the built cells that have no variant yet."""
    missing_kit = sorted(set(GENERATORS) - set(KIT_CELLS))
    if missing_kit:
        raise UcslicesError(f"no kit cell named for {', '.join(missing_kit)}")
    cells = [cell for cell in ORDER if cell in GENERATORS] + sorted(set(GENERATORS) - set(ORDER))
    lines = [
        "| Cell | Area (um2) | Minimum-rule variant (um2) | Template (um2) | Nearest kit cell | "
        "Kit area (um2) | Area / kit | Goal (um2) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    without = []
    for cell in cells + SLICES:
        value = area(main, main_path, cell, checks=("lvs",))
        variant = None
        if f"{cell}_min" in configured:
            variant = area(variants, variants_path, f"{cell}_min")
        elif cell not in SLICES:
            without.append(cell)
        kit_cell = KIT_CELLS.get(cell)
        kit_value = kit[kit_cell] if kit_cell else None
        goal = limits.get(f"{cell}.area_um2")
        lines.append("| " + " | ".join([
            cell, _um2(value),
            _um2(variant) if variant is not None else ("none, tiled" if cell in SLICES else "not built yet"),
            _um2(value - variant) if variant is not None else "",
            kit_cell or "", _um2(kit_value), f"{value / kit_value:.1f}" if kit_value else "",
            f"{goal:g}" if goal is not None else "",
        ]) + " |")
    lines += [
        "",
        f"Areas are signoff's CELL.area_um2 from the last `signoff run signoff/ucslices.toml` ({main_path}) "
        f"and `signoff run signoff/variants.toml --only drc,lvs` ({variants_path}). The figure is lvs's, "
        f"so every cell passed lvs in that run, and every variant drc too. "
        f"Kit areas are the SIZE of the kit's LEF ({Path(STDCELL_LEF).name}), "
        f"or for {', '.join(sorted(IO_CELLS))} the extent of its cell in {Path(IO_GDS).name}.",
    ]
    return lines, without


def splice(text, lines, path=DOC):
    """The doc with its table replaced by lines, and the note on its first line."""
    body = text.split("\n")
    if body and body[0] == NOTE:
        body = body[1:]
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise UcslicesError(f"{path}: needs one line {BEGIN} and, after it, one line {END}")
    start, end = body.index(BEGIN), body.index(END)
    return "\n".join([NOTE, *body[:start + 1], *lines, *body[end:]])


def run(main_path=MAIN, variants_path=VARIANTS, config=VARIANT_CONFIG, limits=LIMITS, doc=DOC, pdk_root=None):
    main = read_report(main_path)
    configured = configured_variants(config)
    variants = read_report(variants_path)
    kit = kit_areas(KIT_CELLS.values(), pdk_root)
    lines, without = table(main, main_path, variants, variants_path, configured, kit, goals(limits))
    try:
        text = Path(doc).read_text()
        Path(doc).write_text(splice(text, lines, doc))
    except OSError as error:
        raise UcslicesError(f"{doc}: cannot rewrite ({error.strerror})") from None
    return lines, without
