"""One lane of the slice as instances and nets, for the tiler, the CDL and OpenROAD."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import UcslicesError

SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    # pin to net; None leaves the pin open
    pins: dict


# block ports in the order of the schematic, with their direction
PORTS = {
    "D": "input", "DN": "input", "Q": "output", "QN": "output",
    "FAST": "input", "FASTN": "input", "SLOW": "input", "SLOWN": "input",
    "POL": "input", "POLN": "input", "EN": "input", "ISO": "input", "ENECHO": "output",
    "VBN": "input", "VBP": "input", "VDD": "inout", "VSS": "inout", "VDDH": "inout",
}
SUPPLIES = ("VDD", "VSS", "VDDH")

# The core, left to right. Until ls_dn exists the mode bits and their
# complements come in as 1.2 V ports, and until ucml_bias exists so do VBN and VBP.
CORE = (
    Instance("delay", "ucml_dly", {
        "A": "D", "AN": "DN", "FAST": "FAST", "FASTN": "FASTN", "SLOW": "SLOW", "SLOWN": "SLOWN",
        "Z": "delayed", "ZN": "delayed_n", "VBN": "VBN", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}),
    Instance("buffer", "ucml_buf2", {
        "A": "delayed", "AN": "delayed_n", "Z": "buffered", "ZN": "buffered_n",
        "VBN": "VBN", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}),
    # FEED and FEEDN wait for ucml_mux2's D1
    Instance("polarity", "ucml_xor2", {
        "A": "buffered", "AN": "buffered_n", "B": "POL", "BN": "POLN", "Z": "Q", "ZN": "QN",
        "VBN": "VBN", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS", "FEED": None, "FEEDN": None}),
)

# echo path, double-height row cells that OpenROAD places beside the core
ROW = (
    Instance("shifter", "ls_up", {"A": "EN", "X": "en_high", "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS"}),
    Instance("clamp", "iso_lo", {"A": "en_high", "ISO": "ISO", "X": "ENECHO",
                                 "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS"}),
)

INSTANCES = CORE + ROW


def name(lanes):
    return f"slice_{lanes}"


def subcircuit_pins(cell, folder=SCHEMATICS):
    """The pin order of a cell's own schematic."""
    path = Path(folder) / f"{cell}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read the schematic of {cell} ({error.strerror})") from None
    found = re.search(rf"^\.SUBCKT\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise UcslicesError(f"{path}: no .SUBCKT {cell}")
    return found[1].split()


def _net(instance, pin):
    net = instance.pins[pin]
    # SPICE names are not case sensitive, so an open pin's net is named in lower case
    return net if net is not None else f"{instance.name}_{pin}".lower()


def cdl(lanes=1, folder=SCHEMATICS):
    cell = name(lanes)
    lines = [
        f"* {cell}: one lane of the slice, written by python -m ucslices slice from ucslices/slice/lane.py",
        f".SUBCKT {cell} {' '.join(PORTS)}",
        "*.PININFO " + " ".join(f"{port}:{direction[0].upper() if direction != 'inout' else 'B'}"
                                for port, direction in PORTS.items()),
    ]
    for instance in INSTANCES:
        order = subcircuit_pins(instance.cell, folder)
        if set(order) != set(instance.pins):
            raise UcslicesError(f"{instance.name} connects {', '.join(sorted(instance.pins))}, but "
                                f"{instance.cell}'s schematic has {', '.join(order)}")
        nets = " ".join(_net(instance, pin) for pin in order)
        lines.append(f"X{instance.name} {nets} {instance.cell}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def verilog(lanes=1):
    """Netlist for OpenROAD, supplies left to global_connect."""
    cell = name(lanes)
    signals = [port for port in PORTS if port not in SUPPLIES]
    lines = [f"// {cell}: written by python -m ucslices slice from ucslices/slice/lane.py",
             f"module {cell} ({', '.join(signals)});"]
    lines += [f"  {PORTS[port]} {port};" for port in signals]
    wires = sorted({net for instance in INSTANCES for net in instance.pins.values()
                    if net is not None and net not in PORTS})
    lines += [""] + [f"  wire {net};" for net in wires] + [""]
    for instance in INSTANCES:
        pins = ", ".join(f".{pin}({net or ''})" for pin, net in instance.pins.items() if pin not in SUPPLIES)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
