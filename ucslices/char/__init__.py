"""Characterisation of the built cells on their extracted netlists."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import KIT
from ..errors import UcslicesError
from . import eye, hand, mcml, measure, table
from .corners import corner as find_corner

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "char_mcml.sp"

CELL = "ucml_buf"

STEP_V = mcml.SWING_V

# 1010 rates tried on one stage, Mb/s; the table holds the highest one that the output still follows
RATES_MBPS = [1000, 1500, 2000, 2500, 3000, 3500, 4000, 4500, 5000, 6000, 8000, 10000, 16000]

# The chain's PRBS7 eye is tried at these shares of the one-pole estimate from
# the stage delay, which keeps the runs few, and at 1 Gb/s for its eye at a low rate.
# The cells' eye rates have come out at 0.86 to 1.40 of the estimate. Each run
# costs the same whatever its rate, and a third share between these two moved
# the interpolated rate by 2% at most, so two shares are run.
# A cell whose delay is mostly that of an inner stage, such as ucml_dly's slow
# path, has sharper edges than one pole of that delay, so its eye can still be
# open at the highest share. The chain is then run again with the further shares
# added, up to EYE_TRIES times in all.
EYE_SHARES = (0.8, 1.5)
EYE_FURTHER = (1.3, 1.7)
EYE_TRIES = 3
EYE_LOW_MBPS = 1000

# the template's two parts, in this order, each after a line "*** NAME"
PARTS = ("stage", "chain")
PART = re.compile(r"^\*\*\* (\S+)[ \t]*$", re.MULTILINE)

# ngspice sessions at a time, as CI has two cores
JOBS = 2

# figures that an inverting mode, run with Z and ZN swapped, gives of the other output or edge
SWAPPED = (("delay_rise_ps", "delay_fall_ps"), ("z_rise_ps", "zn_rise_ps"), ("z_fall_ps", "zn_fall_ps"))


def _relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _includes(spec, netlist, mode):
    """.include lines of the cell's netlist and, when the lane load is another cell, of that one's."""
    netlist = Path(netlist)
    lines = [f".include {netlist.resolve()}"]
    wrapped = spec.wrapper(mode)
    if wrapped:
        lines.append(wrapped[1])
    if spec.gate != spec.name:
        gate = netlist.parent / f"{spec.gate}.spice"
        if not gate.is_file():
            raise UcslicesError(
                f"{_relative(gate)} is missing; run signoff extract signoff/ucslices.toml {spec.gate}")
        lines.append(f".include {gate.resolve()}")
    return "\n".join(lines)


def eye_rates(delay_ps, further=0):
    """PRBS7 rates of the chain, Mb/s, from the stage's slower delay.

    Each step of further adds the EYE_FURTHER shares once more, scaled by the highest share so far.
    """
    estimate = hand.eye_rate_gbps(delay_ps) * 1000
    shares = list(EYE_SHARES)
    for _ in range(further):
        top = shares[-1]
        shares += [top * share for share in EYE_FURTHER]
    tried = {int(round(estimate * share, -1)) for share in shares}
    return [EYE_LOW_MBPS, *sorted(rate for rate in tried if rate > EYE_LOW_MBPS)]


def deck(spec, corner, netlist, part, template=TEMPLATE, prbs_rates=None, mode=None):
    """One part's characterisation deck of a cell in one mode at one corner, from the template.

    The chain part needs its PRBS7 rates, Mb/s.
    """
    mode = mode or spec.modes[0]
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise UcslicesError(f"{template}: cannot read deck template ({error.strerror})") from None
    if spec.gates < 2:
        raise UcslicesError(f"{spec.name}: a lane load of {spec.gates} gates leaves the chain no extra gate")

    wrapped = spec.wrapper(mode)
    fill = {
        "CELL": wrapped[0] if wrapped else spec.name,
        "CORNER": corner.name,
        "SECTION": corner.section,
        "TEMP": f"{corner.temp:g}",
        "VDD": f"{corner.vdd:g}",
        "VSW": f"{STEP_V:g}",
        "INCLUDES": _includes(spec, netlist, mode),
        "GATE": spec.gate,
        "GATES": str(spec.gates),
        "EXTRA": str(spec.gates - 1),
        "WIRE": f"{spec.wire_ff:g}f",
        "RATES": " ".join(str(rate) for rate in sorted(RATES_MBPS)),
        "REACH": f"{measure.REACH:g}",
        "EYE_RATES": " ".join(str(rate) for rate in prbs_rates or []),
        "BITS": str(eye.BITS),
        "PATTERN": eye.pwl(eye.pattern()),
    }
    for key, value in fill.items():
        if f"@{key}@" not in text:
            raise UcslicesError(f"{template}: placeholder @{key}@ is missing")
        text = text.replace(f"@{key}@", value)
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        raise UcslicesError(f"{template}: placeholder {left.group(0)} is not known")

    pieces = PART.split(text)
    names = pieces[1::2]
    if names != list(PARTS):
        found = ", ".join(names) or "none"
        raise UcslicesError(f"{template}: the parts must be {' and '.join(PARTS)} in that order, found {found}")
    if part not in PARTS:
        raise UcslicesError(f"no part {part!r} in the deck, expected one of {', '.join(PARTS)}")
    if part == "chain" and not prbs_rates:
        raise UcslicesError("the chain part needs its PRBS7 rates")
    return pieces[0] + pieces[2 + 2 * PARTS.index(part)]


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


def characterise(corner_name, netlist, build, cell=CELL, mode=None):
    """One corner's row of the CML table for an MCML cell in one mode, on the given netlist.

    The stage part runs first and the chain part next, each in its own ngspice session.
    """
    spec, corner = mcml.cell(cell), find_corner(corner_name)
    mode = spec.mode(mode) if mode else spec.modes[0]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UcslicesError(
            f"{_relative(netlist)} is missing; run signoff extract signoff/ucslices.toml {cell}")

    name = cell if mode.name == mcml.PLAIN else f"{cell}_{mode.name}"
    folder = Path(build) / "char" / f"{name}_{corner.name}"
    output = simulate(deck(spec, corner, netlist, "stage", mode=mode), folder)
    try:
        row = measure.figures(output, RATES_MBPS, STEP_V)
    except UcslicesError as error:
        raise UcslicesError(f"{error} (log in {_relative(folder / 'run.log')})") from None

    folder = Path(build) / "char" / f"{name}_{corner.name}_chain"
    for further in range(EYE_TRIES):
        rates = eye_rates(max(row["delay_rise_ps"], row["delay_fall_ps"]), further)
        output = simulate(deck(spec, corner, netlist, "chain", prbs_rates=rates, mode=mode), folder)
        try:
            row.update(measure.chain_figures(output, folder, rates))
            break
        except eye.StillOpen as error:
            if further + 1 == EYE_TRIES:
                raise UcslicesError(f"{error}, after {EYE_TRIES} tries (log in {_relative(folder / 'run.log')})") \
                    from None
        except UcslicesError as error:
            raise UcslicesError(f"{error} (log in {_relative(folder / 'run.log')})") from None

    if mode.inverts:
        row = unswapped(row)
    row.update(cell=cell, mode=mode.name, corner=corner.name, netlist=_relative(netlist),
               vdd_v=corner.vdd, temp_c=corner.temp)
    return row


def unswapped(row):
    """Figures of a row measured with Z and ZN swapped, given back for the cell's own Z and ZN."""
    row = dict(row)
    for first, second in SWAPPED:
        row[first], row[second] = row[second], row[first]
    return row


def _pooled(jobs, tasks):
    """Results of the (key, function, arguments) tasks by key, jobs at a time; the first error is raised."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs or JOBS, len(tasks) or 1))) as pool:
        futures = {key: pool.submit(function, *arguments) for key, function, arguments in tasks}
    errors = [future.exception() for future in futures.values() if future.exception()]
    for error in errors:
        if not isinstance(error, UcslicesError):
            raise error
    if errors:
        others = len(errors) - 1
        more = f" ({others} other {'run' if others == 1 else 'runs'} failed too)" if others else ""
        raise UcslicesError(f"{errors[0]}{more}")
    return {key: future.result() for key, future in futures.items()}


def run(corner, netlist=None, build=None, cell=CELL, jobs=None):
    """Write build/char/mcml_CORNER.csv for one cell, a row for each of its modes."""
    build = Path(build) if build else ROOT / "build"
    netlist = Path(netlist) if netlist else ROOT / "build" / "extracted" / f"{cell}.spice"
    tasks = [(mode.name, characterise, (corner, netlist, build, cell, mode.name)) for mode in mcml.cell(cell).modes]
    rows = _pooled(jobs, tasks)
    path = table.write(build / "char" / f"mcml_{corner}.csv", list(rows.values()))
    print(f"wrote {_relative(path)}")
    return path


def cmos_figures(spec, corner_name, netlist, build, slews=None, loads=None):
    """Liberty figures of one CMOS cell at one corner, from its own ngspice session."""
    from . import cmos

    corner = find_corner(corner_name)
    slews, loads = slews or cmos.SLEWS_NS, loads or cmos.LOADS_PF
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UcslicesError(f"{_relative(netlist)} is missing; run signoff extract signoff/ucslices.toml {spec.name}")

    folder = Path(build) / "char" / f"{spec.name}_{corner.name}"
    output = simulate(cmos.deck(spec, corner, netlist, slews, loads), folder)
    try:
        return cmos.figures(spec, corner, output, slews, loads)
    except UcslicesError as error:
        raise UcslicesError(f"{error} (log in {_relative(folder / 'run.log')})") from None


def characterise_cmos(name, corner_name, netlist, lef, build, slews=None, loads=None):
    """(spec, Liberty figures, area) of one CMOS cell at one corner, the area from its LEF."""
    from . import cmos

    spec, lef = cmos.cell(name), Path(lef)
    if not lef.is_file():
        raise UcslicesError(f"{_relative(lef)} is missing; run python -m ucslices build {name}")
    area = cmos.lef_area(lef, name)
    return spec, cmos_figures(spec, corner_name, netlist, build, slews, loads), area


def run_cells(corner, cells, build=None, netlists=None, lefs=None, jobs=None, slews=None, loads=None):
    """Characterise cells at one corner, jobs ngspice sessions at a time.

    Every mode of an MCML cell is a run of its own. The MCML cells go to
    build/char/mcml_CORNER.csv and the CMOS cells to build/lib/ucslices_CORNER.lib.
    """
    from . import cmos, liberty

    build = Path(build) if build else ROOT / "build"
    netlists = Path(netlists) if netlists else ROOT / "build" / "extracted"
    lefs = Path(lefs) if lefs else ROOT / "build" / "lef"
    find_corner(corner)
    known = [*mcml.CELLS, *cmos.CELLS]
    for name in cells:
        if name not in known:
            raise UcslicesError(f"{name} is not characterised here, expected some of {', '.join(known)}")
    cells = list(dict.fromkeys(cells))

    tasks = []
    for name in cells:
        if name in mcml.CELLS:
            for mode in mcml.cell(name).modes:
                tasks.append(((name, mode.name), characterise,
                              (corner, netlists / f"{name}.spice", build, name, mode.name)))
        else:
            tasks.append(((name, None), characterise_cmos,
                          (name, corner, netlists / f"{name}.spice", lefs / f"{name}.lef", build, slews, loads)))
    results = _pooled(jobs, tasks)

    # the table keeps the order of mcml.CELLS, so that it is the same file whatever order the cells were asked in
    written = []
    order = {(name, mode.name): index for index, (name, mode) in
             enumerate((name, mode) for name, spec in mcml.CELLS.items() for mode in spec.modes)}
    rows = sorted((row for (name, _), row in results.items() if name in mcml.CELLS),
                  key=lambda row: order[(row["cell"], row["mode"])])
    if rows:
        written.append(table.write(build / "char" / f"mcml_{corner}.csv", rows))
    found = [result for (name, _), result in results.items() if name in cmos.CELLS]
    if found:
        written.append(liberty.write(build / "lib" / f"ucslices_{corner}.lib", find_corner(corner), found,
                                     _relative(netlists), slews or cmos.SLEWS_NS, loads or cmos.LOADS_PF))
    for path in written:
        print(f"wrote {_relative(path)}")
    return written
