"""The MCML cells that the char command knows, with the lane load on each output."""

from dataclasses import dataclass

from ..errors import UcslicesError

# CML swing of the design and step of the ideal sources
SWING_V = 0.34


# the ports of a buffer, as every characterisation deck instantiates a cell
BUFFER_PORTS = ("A", "AN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS")


@dataclass(frozen=True)
class Mcml:
    name: str
    function: str = "buffer"
    # Every lane net carries this many input pairs of the gate cell a side, and the
    # wire. A stronger drive keeps ucml_buf's gates, so its gain shows in the chain.
    gate: str = "ucml_buf"
    gates: int = 3
    wire_ff: float = 2.0
    # The cell's own ports, and the rail that holds each one a buffer lacks, so
    # that the cell runs as a buffer (a mode bit, or a feed-through).
    ports: tuple = BUFFER_PORTS
    held: tuple = ()

    def wrapper(self):
        """A buffer-shaped subcircuit around the cell, or None when it is one."""
        if self.ports == BUFFER_PORTS:
            return None
        held = dict(self.held)
        missing = [port for port in BUFFER_PORTS if port not in self.ports]
        if missing:
            raise UcslicesError(f"{self.name}: no port {', '.join(missing)}, which every deck connects")
        nodes = []
        for port in self.ports:
            if port in BUFFER_PORTS:
                nodes.append(port)
            elif held.get(port) in ("VDD", "VSS"):
                nodes.append(held[port])
            else:
                raise UcslicesError(f"{self.name}: port {port} is neither a buffer's nor held at VDD or VSS")
        name = f"{self.name}_as_buffer"
        return name, "\n".join([
            f".subckt {name} {' '.join(BUFFER_PORTS)}",
            f"Xcell {' '.join(nodes)} {self.name}",
            f".ends {name}",
        ])


# ucml_xor2 runs with B = 0, so Z = A. ucml_dly at its fast setting runs as a
# buffer too, but stays out of CELLS: the chain's steering probe reads a
# buffer's tail node, which ucml_dly does not have (signoff/pending).
DLY = Mcml("ucml_dly", function="delay",
           ports=("A", "AN", "FAST", "FASTN", "SLOW", "SLOWN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"),
           held=(("FAST", "VDD"), ("FASTN", "VSS"), ("SLOW", "VSS"), ("SLOWN", "VDD")))
XOR2 = Mcml("ucml_xor2", function="xor",
            ports=("A", "AN", "B", "BN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS", "FEED", "FEEDN"),
            held=(("B", "VSS"), ("BN", "VDD"), ("FEED", "VDD"), ("FEEDN", "VDD")))

CELLS = {cell.name: cell for cell in (
    Mcml("ucml_buf"),
    Mcml("ucml_buf2"),
    XOR2,
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise UcslicesError(f"{name} is no MCML cell known here, expected one of {', '.join(CELLS)}") from None
