"""python -m ucslices slice --lanes N: the lane core tiled and routed into a block."""

import os
import shutil
import subprocess
from pathlib import Path

from .. import template as template_module
from ..errors import UcslicesError
from . import lane
from .tile import tile

BUILD = Path("build")
FLOW = Path(__file__).resolve().parents[2] / "flow" / "slice.tcl"
BUILT_LANES = (1,)
# the one-lane block takes about 20 s, so only a stuck router gets here
TIMEOUT = 600


def _tcl_list(items):
    return "{" + " ".join(str(item) for item in items) + "}"


def core_script(core, cell, cells, views):
    lines = [f"# {cell} core, written by python -m ucslices slice",
             f"set design {cell}",
             f"set views {views}",
             f"set core_width {core.width:g}",
             f"set core_height {core.height:g}",
             "set core {" + " ".join(_tcl_list([placed.instance, placed.cell, f"{placed.x:g}"])
                                     for placed in core.cells) + "}",
             "set edge_pins {" + " ".join(_tcl_list([net, layer, *(f"{value:g}" for value in box)])
                                          for net, layer, box in core.edge_pins) + "}",
             f"set abutted {_tcl_list(core.abutted)}",
             f"set row {_tcl_list(instance.name for instance in lane.ROW)}",
             f"set cells {_tcl_list(cells)}",
             ""]
    return "\n".join(lines)


def run(lanes, root=BUILD, template_path=None, openroad="openroad"):
    if lanes not in BUILT_LANES:
        raise UcslicesError(f"--lanes {lanes}: only the one-lane slice is built so far (--lanes 1)")
    template = template_module.load(template_path or template_module.DEFAULT)
    cell = lane.name(lanes)
    root = Path(root)

    outside = {net for instance in lane.ROW for net in instance.pins.values() if net}
    core = tile(lane.CORE, root / "lef", template.height, lane.PORTS, outside,
                pin_length=template["data"]["length"])
    schematic = lane.cdl(lanes)
    netlist = lane.verilog(lanes)
    cells = list(dict.fromkeys(instance.cell for instance in lane.INSTANCES))
    for name in cells:
        if not (root / "gds" / f"{name}.gds").is_file():
            raise UcslicesError(f"{root / 'gds' / f'{name}.gds'}: no layout of {name}, "
                                f"run python -m ucslices build {name}")

    block = root / "block"
    outputs = {
        "gds": root / "gds" / f"{cell}.gds",
        "lef": root / "lef" / f"{cell}.lef",
        "cdl": root / "cdl" / f"{cell}.cdl",
    }
    try:
        for path in [block, *(path.parent for path in outputs.values())]:
            path.mkdir(parents=True, exist_ok=True)
        for path in [*block.glob(f"{cell}.*"), *block.glob(f"{cell}_*"), *outputs.values()]:
            if path.is_file():
                path.unlink()
        (block / f"{cell}.v").write_text(netlist)
        (block / f"{cell}_core.tcl").write_text(core_script(core, cell, cells, root))
    except OSError as error:
        raise UcslicesError(f"{error.filename or block}: cannot write ({error.strerror})") from None

    env = dict(os.environ, SLICE_CORE=str(block / f"{cell}_core.tcl"), SLICE_OUT=str(block))
    log = block / f"{cell}.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run([openroad, "-no_init", "-threads", "1", "-exit", str(FLOW)],
                                    env=env, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise UcslicesError(f"{openroad} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise UcslicesError(f"OpenROAD did not finish {cell} within {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise UcslicesError(f"OpenROAD failed on {cell} ({_last_error(log)}), see {log}")

    made = {kind: block / f"{cell}.{kind}" for kind in ("gds", "lef")}
    for path in made.values():
        if not path.is_file():
            raise UcslicesError(f"OpenROAD wrote no {path}, see {log}")
    try:
        for kind, path in made.items():
            shutil.copyfile(path, outputs[kind])
        outputs["cdl"].write_text(schematic)
    except OSError as error:
        raise UcslicesError(f"{error.filename}: cannot write ({error.strerror})") from None
    return outputs


def _last_error(log):
    errors = [line.strip() for line in Path(log).read_text(errors="replace").splitlines()
              if line.startswith("[ERROR")]
    return errors[-1] if errors else "no [ERROR] line"
