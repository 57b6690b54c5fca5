"""python -m ucslices build CELL: layout and LEF under build/."""

import os
import re
from pathlib import Path

from . import template as template_module
from .cells import GENERATORS, generator
from .errors import UcslicesError
from .layout import gds, lef

BUILD = Path("build")
SCHEMATICS = Path(__file__).resolve().parents[1] / "cells"
VARIANTS = ("min",)


def build(cell, template_path=None, root=BUILD, variant=None):
    if cell not in GENERATORS:
        known = ", ".join(sorted(GENERATORS))
        raise UcslicesError(f"no generator for cell {cell!r} (built cells: {known})")
    template = template_module.load(template_path or template_module.DEFAULT)
    module = generator(cell)
    if variant is not None:
        return _build_variant(cell, variant, module, template, root)

    drawing, width = module.draw(template)
    height = template.tall_height if getattr(module, "TALL", False) else template.height
    site = None if module.BLOCK else template["site"]["name"]

    gds_path = root / "gds" / f"{cell}.gds"
    lef_path = root / "lef" / f"{cell}.lef"
    try:
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        _write_pair(cell, module, drawing, width, height, site, gds_path, lef_path)
    except OSError as error:
        raise UcslicesError(f"{error.filename or root}: cannot write ({error.strerror})") from None
    return gds_path, lef_path


def _build_variant(cell, variant, module, template, root, schematics=SCHEMATICS):
    """The minimum-rule variant: the same circuit in a frame without the slice template."""
    from .layout.minimum import MinBlockFrame, MinTallFrame

    if variant not in VARIANTS:
        raise UcslicesError(f"no variant {variant!r} (variants: {', '.join(VARIANTS)})")
    name = f"{cell}_{variant}"
    dropped = tuple(getattr(module, "TRACK_PORTS", ()))
    schematic = _renamed_schematic(schematics / f"{cell}.cdl", cell, variant, dropped)
    ports = {port: kind for port, kind in module.LEF_PORTS.items() if port not in dropped}

    frame = (MinBlockFrame if module.BLOCK else MinTallFrame)(template)
    drawing, _ = module.draw(template, frame=frame)
    frame.finish(drawing)

    folder = root / "variants"
    gds_path, lef_path, cdl_path = (folder / f"{name}.{kind}" for kind in ("gds", "lef", "cdl"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        _write_pair(name, module, drawing, None, None, None, gds_path, lef_path, block=True, ports=ports)
        cdl_path.write_text(schematic)
    except OSError as error:
        raise UcslicesError(f"{error.filename or root}: cannot write ({error.strerror})") from None
    return gds_path, lef_path, cdl_path


def _renamed_schematic(path, cell, variant, dropped=()):
    """The cell's own CDL with its subcircuit renamed to the variant's name,
    less the ports in dropped, which no device may use."""
    name = f"{cell}_{variant}"
    try:
        text = path.read_text()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read the schematic of {cell} ({error.strerror})") from None
    pattern = re.compile(rf"^(\.SUBCKT\s+){re.escape(cell)}(?=\s)", re.IGNORECASE | re.MULTILINE)
    renamed, count = pattern.subn(rf"\g<1>{name}", text)
    if count != 1:
        raise UcslicesError(f"{path}: expected one .SUBCKT {cell}, found {count}")
    header = f"* {name}: {cell} as in {path.parent.name}/{path.name}"
    if dropped:
        renamed = _without_ports(renamed, dropped, path)
        header += f" without {' and '.join(dropped)}"
    return f"{header}, written by python -m ucslices build {cell} --variant {variant}\n" + renamed


def _without_ports(text, dropped, path):
    """text with the ports in dropped taken off its .SUBCKT and *.PININFO lines."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") and words[0].upper() != "*.PININFO":
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            missing = [port for port in dropped if port not in words[2:]]
            if missing:
                raise UcslicesError(f"{path}: the subcircuit has no port {', '.join(missing)}")
            lines[index] = " ".join(word for word in words if word not in dropped)
        elif keyword == "*.PININFO":
            lines[index] = " ".join(word for word in words if word.split(":")[0] not in dropped)
        elif keyword.startswith("+"):
            raise UcslicesError(f"{path}: a continued line, which cannot be checked for {', '.join(dropped)}")
        elif set(words) & set(dropped):
            used = sorted(set(words) & set(dropped))
            raise UcslicesError(f"{path}: {', '.join(used)} must be a bare port, but {words[0]} uses it")
    return "\n".join(lines)


def _write_pair(cell, module, drawing, width, height, site, gds_path, lef_path, block=None, ports=None):
    # Both views are written beside their targets and renamed only when both
    # exist, so a failed build keeps the old pair.
    gds_part = gds_path.with_name(f".{cell}.gds.part")
    lef_part = lef_path.with_name(f".{cell}.lef.part")
    block = module.BLOCK if block is None else block
    try:
        gds.write(drawing, width, height, gds_part, name=cell)
        lef.write(gds_part, lef_part, cell, module.LEF_PORTS if ports is None else ports, block=block, site=site)
        os.replace(gds_part, gds_path)
        try:
            os.replace(lef_part, lef_path)
        except BaseException:
            # a new GDS must not stand beside the old LEF, so neither is kept
            gds_path.unlink(missing_ok=True)
            lef_path.unlink(missing_ok=True)
            raise
    finally:
        for part in (gds_part, lef_part):
            part.unlink(missing_ok=True)
