"""Characterisation of the MCML cells on their extracted netlists."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import KIT
from ..errors import UcslicesError
from . import measure, table
from .corners import corner as find_corner

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "char_mcml.sp"

CELL = "ucml_buf"

# CML step of the ideal sources, the design's Vsw
STEP_V = 0.3

# 1010 rates tried, Mb/s; the table holds the highest one that the output still follows
RATES_MBPS = [1000, 1500, 2000, 2500, 3000, 3500, 4000, 4500, 5000, 6000, 8000, 10000, 16000]


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def deck(corner, netlist, template=TEMPLATE):
    """The characterisation deck of one corner, from the template."""
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise UcslicesError(f"{template}: cannot read deck template ({error.strerror})") from None

    fill = {
        "CORNER": corner.name,
        "SECTION": corner.section,
        "TEMP": f"{corner.temp:g}",
        "VDD": f"{corner.vdd:g}",
        "VSW": f"{STEP_V:g}",
        "NETLIST": str(Path(netlist).resolve()),
        "RATES": " ".join(str(rate) for rate in RATES_MBPS),
    }
    for key, value in fill.items():
        if f"@{key}@" not in text:
            raise UcslicesError(f"{template}: placeholder @{key}@ is missing")
        text = text.replace(f"@{key}@", value)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise UcslicesError(f"{template}: placeholder {left.group(0)} is not known")
    return text


def simulate(text, folder):
    """Run one ngspice session on a deck in its own folder and return what it printed."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UcslicesError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise UcslicesError(f"{spiceinit} is missing")
    if shutil.which("ngspice") is None:
        raise UcslicesError("ngspice is not on the PATH")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)

    # the machine's PDK names another kit, and the .spiceinit reads it
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "run.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise UcslicesError(f"ngspice stopped with status {result.returncode}, see {_relative(log)}")
    return result.stdout


def characterise(corner_name, netlist, build):
    """One corner's row of the CML table for ucml_buf on the given netlist."""
    corner = find_corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UcslicesError(
            f"{_relative(netlist)} is missing; run signoff extract signoff/ucslices.toml {CELL}")

    folder = Path(build) / "char" / f"{CELL}_{corner.name}"
    output = simulate(deck(corner, netlist), folder)
    try:
        row = measure.figures(output, RATES_MBPS, STEP_V)
    except UcslicesError as error:
        raise UcslicesError(f"{error} (log in {_relative(folder / 'run.log')})") from None
    row.update(cell=CELL, corner=corner.name, netlist=_relative(netlist),
               vdd_v=corner.vdd, temp_c=corner.temp)
    return row


def run(corner, netlist=None, build=None):
    """Write build/char/mcml_CORNER.csv from one ngspice session."""
    build = Path(build) if build else ROOT / "build"
    netlist = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{CELL}.spice"
    row = characterise(corner, netlist, build)
    path = table.write(build / "char" / f"mcml_{corner}.csv", [row])
    print(f"wrote {_relative(path)}")
    return path
