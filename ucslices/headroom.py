"""Vds - Vdsat of every stacked device of the MCML gates, from the operating point of their extracted netlists."""

import csv
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .char import simulate
from .char.corners import LIMITS, read as read_corners
from .errors import UcslicesError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "headroom.sp"
EXTRA_LIMITS = ROOT / "signoff" / "ucslices-corners.limits.toml"

# CMOS control pairs of each gate, true and complement; A and AN carry the data
CELLS = {
    "ucml_buf": [],
    "ucml_buf2": [],
    "ucml_xor2": [("B", "BN")],
    "ucml_dly": [("FAST", "FASTN"), ("SLOW", "SLOWN")],
}
STATIC = {"FEED": "HIGH", "FEEDN": "LOW"}

# budget of the headroom table at slow
PAIR_MARGIN_V = 0.10
SWITCH_VDS_V = 0.10
TAIL_MARGIN_V = 0.05

# a device carrying less than this share of the largest current of its class is off
STEERED_SHARE = 0.1

# square law on the tail against the model's Vdsat; a factor of 2 either way must show
HAND_BAND = (0.7, 1.4)

PARAMS = ("vds", "vdss", "vth", "vgs", "ids")
PRINTED = re.compile(r"^(\S+) = (\S+)$")


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass
class Row:
    cell: str
    state: str
    device: str
    role: str
    steered: bool
    vds: float
    vdsat: float
    vth: float
    vgs: float
    ids_ua: float

    @property
    def margin(self):
        return self.vds - self.vdsat

    def verdict(self):
        if self.role == "tail":
            return "meets" if self.margin >= TAIL_MARGIN_V else "misses"
        if not self.steered:
            return "-"
        if self.role == "load":
            return "triode" if self.vds < self.vdsat else "saturated"
        if self.role == "pair":
            return "meets" if self.margin >= PAIR_MARGIN_V else "misses"
        return "meets" if self.vds <= SWITCH_VDS_V and self.vds < self.vdsat else "misses"

    def failed(self):
        return self.verdict() in ("misses", "saturated")


def corner(name):
    found = dict(read_corners(LIMITS))
    if EXTRA_LIMITS.is_file():
        found.update(read_corners(EXTRA_LIMITS))
    if name not in found:
        raise UcslicesError(f"unknown corner {name!r}, expected one of {', '.join(found)}")
    return found[name]


def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read ({error.strerror})") from None


def subckt(path):
    """(ports, [Device]) of the first subcircuit of a netlist; X and M lines both count."""
    ports, devices = None, []
    for line in _lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and ports is None:
            ports = words[2:]
        elif ports is not None and words[0][0] in "XxMm" and len(words) >= 6:
            model = words[5]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append(Device(words[0], model, words[1], words[2], words[3]))
        elif words[0].lower() == ".ends" and ports is not None:
            break
    if ports is None:
        raise UcslicesError(f"{path}: no .subckt")
    if not devices:
        raise UcslicesError(f"{path}: no sg13_lv device")
    return ports, devices


def roles(schematic, controls):
    """{device name: role} of a schematic, from what drives each gate."""
    switched = {port.upper() for pair in controls for port in pair}
    found = {}
    for device in schematic:
        gate = device.gate.upper()
        if device.model == "sg13_lv_pmos":
            if gate != "VBP":
                raise UcslicesError(f"{device.name}: a PMOS gated by {device.gate} is not a load")
            found[device.name] = "load"
        elif gate == "VBN":
            found[device.name] = "tail"
        elif gate in switched:
            found[device.name] = "switch"
        else:
            found[device.name] = "pair"
    return found


def match(extracted, schematic):
    """{extracted finger: schematic device} by model, gate and the pair of drain and source nets."""
    def key(device):
        return device.model, device.gate.upper(), frozenset((device.drain.upper(), device.source.upper()))

    index = {}
    for device in schematic:
        index.setdefault(key(device), []).append(device.name)
    found = {}
    for finger in extracted:
        names = index.get(key(finger), [])
        if len(names) != 1:
            what = "no" if not names else "more than one"
            raise UcslicesError(f"extracted {finger.name} ({finger.drain} {finger.gate} {finger.source}) "
                                f"matches {what} schematic device")
        found[finger.name] = names[0]
    missing = {device.name for device in schematic} - set(found.values())
    if missing:
        raise UcslicesError(f"no extracted finger of {', '.join(sorted(missing))}")
    return found


def states(controls):
    """(label, copy name, {port: node}) of every control setting with A high and with A low."""
    found = []
    for bits in itertools.product((1, 0), repeat=len(controls)):
        for data in (1, 0):
            nodes = {"A": "HIGH" if data else "LOW", "AN": "LOW" if data else "HIGH"}
            label = [f"{true}={bit}" for (true, _), bit in zip(controls, bits)] + [f"A={data}"]
            for (true, complement), bit in zip(controls, bits):
                nodes[true] = "HIGH" if bit else "ZERO"
                nodes[complement] = "ZERO" if bit else "HIGH"
            copy = "".join(f"{true.lower()}{bit}" for (true, _), bit in zip(controls, bits)) + f"a{data}"
            found.append((" ".join(label), copy, nodes))
    return found


def deck(cell, corner_data, netlist, template=TEMPLATE):
    ports, extracted = subckt(netlist)
    controls = CELLS[cell]
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise UcslicesError(f"{template}: cannot read deck template ({error.strerror})") from None

    copies, prints = [], []
    for _, copy, nodes in states(controls):
        connections = []
        for port in ports:
            if port in nodes:
                connections.append(nodes[port])
            elif port in STATIC:
                connections.append(STATIC[port])
            elif port in ("VBN", "VBP"):
                connections.append(port)
            elif port == "VDD":
                connections.append(f"sup_{copy}")
            elif port == "VSS":
                connections.append(f"ret_{copy}")
            elif port in ("Z", "ZN"):
                connections.append(f"{port.lower()}_{copy}")
            else:
                raise UcslicesError(f"{netlist}: port {port} of {cell} has no level in the headroom bench")
        copies.append(f"Vsup_{copy} VDD sup_{copy} 0\nVret_{copy} ret_{copy} 0 0\n"
                      f"X{copy} {' '.join(connections)} {cell}")
        prints.append(f"print i(Vsup_{copy}) i(Vret_{copy})")
        for finger in extracted:
            prints += [f"print {_probe(copy, finger)}[{param}]" for param in PARAMS]
    fill = {
        "CELL": cell,
        "CORNER": corner_data.name,
        "SECTION": corner_data.section,
        "TEMP": f"{corner_data.temp:g}",
        "VDD": f"{corner_data.vdd:g}",
        "NETLIST": str(Path(netlist).resolve()),
        "COPIES": "\n\n".join(copies),
        "PRINTS": "\n".join(prints),
    }
    for key, value in fill.items():
        if f"@{key}@" not in text:
            raise UcslicesError(f"{template}: placeholder @{key}@ is missing")
        text = text.replace(f"@{key}@", value)
    return text


def _probe(copy, finger):
    """The model instance inside one finger of one copy, as ngspice names it."""
    return f"@n.x{copy}.{finger.name.lower()}.n{finger.model}"


def expected(cell, netlist):
    _, extracted = subckt(netlist)
    names = ["vbp_v", "vbn_v"]
    for _, copy, _ in states(CELLS[cell]):
        names += [f"i(vsup_{copy})", f"i(vret_{copy})"]
        for finger in extracted:
            names += [f"{_probe(copy, finger)}[{param}]" for param in PARAMS]
    return names


def parse(output, names):
    """{name: value} of every 'name = value' line that the run must print; a missing or garbled one fails."""
    values = {}
    for line in output.splitlines():
        found = PRINTED.match(line.strip())
        if not found:
            continue
        name, text = found.group(1).lower(), found.group(2)
        if name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise UcslicesError(f"{name} = {text!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise UcslicesError(f"{name} = {text} is not a finite number")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise UcslicesError(f"the run printed no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return values


def rows(cell, netlist, schematic_path, values):
    _, extracted = subckt(netlist)
    _, schematic = subckt(schematic_path)
    controls = CELLS[cell]
    role = roles(schematic, controls)
    owner = match(extracted, schematic)

    found = []
    for label, copy, _ in states(controls):
        figures = {}
        for finger in extracted:
            base = _probe(copy, finger)
            vds, vdsat, vth, vgs, ids = (values[f"{base}[{param}]"] for param in PARAMS)
            name = owner[finger.name]
            entry = figures.setdefault(name, {"ids": 0.0, "worst": None})
            entry["ids"] += abs(ids)
            # fingers share their terminals, so the worst one stands for the device
            candidate = (abs(vds) - vdsat, abs(vds), vdsat, vth, vgs)
            if entry["worst"] is None or candidate[0] < entry["worst"][0]:
                entry["worst"] = candidate
        largest = {}
        for name, entry in figures.items():
            largest[role[name]] = max(largest.get(role[name], 0.0), entry["ids"])
        for device in schematic:
            entry = figures[device.name]
            _, vds, vdsat, vth, vgs = entry["worst"]
            steered = entry["ids"] >= STEERED_SHARE * largest[role[device.name]]
            found.append(Row(cell, label, device.name, role[device.name], steered, vds, vdsat, vth, vgs,
                             entry["ids"] * 1e6))
    return found


def currents(cell, values):
    """(VDD, VSS) current of the cell in uA, the largest of its states."""
    supply = max(values[f"i(vsup_{copy})"] for _, copy, _ in states(CELLS[cell]))
    ground = max(values[f"i(vret_{copy})"] for _, copy, _ in states(CELLS[cell]))
    return supply * 1e6, ground * 1e6


def hand_check(rows_found):
    """Square-law overdrive of every tail against its model Vdsat."""
    lines = []
    for row in rows_found:
        if row.role != "tail":
            continue
        overdrive = row.vgs - row.vth
        ratio = row.vdsat / overdrive if overdrive > 0 else float("inf")
        if not HAND_BAND[0] <= ratio <= HAND_BAND[1]:
            raise UcslicesError(f"{row.cell} {row.device} ({row.state}): model Vdsat {row.vdsat:.3f} V is "
                                f"{ratio:.2f} times Vgs - Vth = {overdrive:.3f} V")
        lines.append((row, overdrive, ratio))
    return lines


def run(corner_name, cells, netlists="build/extracted", build="build"):
    corner_data = corner(corner_name)
    build = Path(build)
    table, supplies = [], {}
    for cell in cells:
        if cell not in CELLS:
            raise UcslicesError(f"no headroom bench for {cell}, only for {', '.join(CELLS)}")
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise UcslicesError(f"{netlist} is missing; run signoff extract signoff/ucslices.toml {cell}")
        schematic = ROOT / "cells" / f"{cell}.cdl"
        folder = build / "headroom" / f"{cell}_{corner_data.name}"
        output = simulate(deck(cell, corner_data, netlist), folder)
        try:
            values = parse(output, expected(cell, netlist))
        except UcslicesError as error:
            raise UcslicesError(f"{cell}: {error} (log in {folder / 'run.log'})") from None
        table += rows(cell, netlist, schematic, values)
        supplies[cell] = currents(cell, values)
        print(f"{cell}: VBP {values['vbp_v']:.3f} V, VBN {values['vbn_v']:.3f} V, "
              f"{supplies[cell][0]:.1f} uA from VDD")
    return corner_data, table, supplies


def write(corner_data, table, supplies, build="build"):
    folder = Path(build) / "headroom"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{corner_data.name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "state", "device", "role", "branch", "vds_v", "vdsat_v", "margin_v",
                         "vth_v", "vgs_v", "ids_ua", "verdict"])
        for row in table:
            writer.writerow([row.cell, row.state, row.device, row.role, "steered" if row.steered else "unsteered",
                             f"{row.vds:.4f}", f"{row.vdsat:.4f}", f"{row.margin:.4f}", f"{row.vth:.4f}",
                             f"{row.vgs:.4f}", f"{row.ids_ua:.2f}", row.verdict()])
    currents_path = folder / f"currents_{corner_data.name}.csv"
    with currents_path.open("w") as handle:
        handle.write(f"# written by python -m ucslices headroom --corner {corner_data.name}, "
                     "the largest supply current of each cell's states\n")
        handle.write("cell,pin,current_ua\n")
        for cell, (supply, ground) in supplies.items():
            handle.write(f"{cell},VDD,{supply:.2f}\n{cell},VSS,{ground:.2f}\n")
    return path, currents_path


def summary(table):
    """Worst figure of each role over its steered devices: least margin, or greatest Vds of a switch."""
    worst = {}
    for row in table:
        if not row.steered:
            continue
        if row.role == "switch":
            if "switch" not in worst or row.vds > worst["switch"].vds:
                worst["switch"] = row
        elif row.role == "load":
            if "load" not in worst or row.vds > worst["load"].vds:
                worst["load"] = row
        elif row.role not in worst or row.margin < worst[row.role].margin:
            worst[row.role] = row
    return worst


def report(corner_data, table, out=print):
    out(f"{'cell':10} {'state':18} {'device':7} {'role':7} {'branch':10} {'Vds':>7} {'Vdsat':>7} "
        f"{'margin':>7} {'Ids uA':>8}  verdict")
    for row in table:
        out(f"{row.cell:10} {row.state:18} {row.device:7} {row.role:7} "
            f"{'steered' if row.steered else 'unsteered':10} {row.vds:7.3f} {row.vdsat:7.3f} {row.margin:7.3f} "
            f"{row.ids_ua:8.1f}  {row.verdict()}")
    for role, row in summary(table).items():
        figure = f"Vds {row.vds:.3f} V" if role in ("switch", "load") else f"Vds - Vdsat {row.margin:.3f} V"
        out(f"worst {role} at {corner_data.name}: {figure}, {row.cell} {row.device} ({row.state})")
    shown = set()
    for row, overdrive, ratio in hand_check(table):
        if row.cell not in shown:
            shown.add(row.cell)
            out(f"hand: {row.cell} {row.device} ({row.state}) Vgs - Vth = {row.vgs:.3f} - {row.vth:.3f} = "
                f"{overdrive:.3f} V, model Vdsat {row.vdsat:.3f} V, ratio {ratio:.2f}")
