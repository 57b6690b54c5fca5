"""The MCML cells that the char command knows, with the lane load on each output."""

from dataclasses import dataclass

from ..errors import UcslicesError

# CML swing of the design and step of the ideal sources
SWING_V = 0.34


# the ports of a buffer, as every characterisation deck instantiates a cell
BUFFER_PORTS = ("A", "AN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS")

# mode name of a cell that has no mode bits
PLAIN = "-"


@dataclass(frozen=True)
class Mode:
    """One setting of a cell's mode bits, each held at a rail, under which it runs as a buffer.

    An inverting mode (Z follows AN) is run with the cell's outputs swapped, so
    that the deck still sees a buffer, and its figures are swapped back.
    """
    name: str = PLAIN
    held: tuple = ()
    inverts: bool = False


@dataclass(frozen=True)
class Mcml:
    name: str
    function: str = "buffer"
    # Every lane net carries this many input pairs of the gate cell a side, and the
    # wire. A stronger drive keeps ucml_buf's gates, so its gain shows in the chain.
    gate: str = "ucml_buf"
    gates: int = 3
    wire_ff: float = 2.0
    # The cell's own ports, the rail that holds each port a buffer lacks in every
    # mode (a feed-through), and the modes, one table row each.
    ports: tuple = BUFFER_PORTS
    held: tuple = ()
    modes: tuple = (Mode(),)

    def mode(self, name):
        for mode in self.modes:
            if mode.name == name:
                return mode
        raise UcslicesError(f"{self.name} has no mode {name!r}, expected one of "
                            f"{', '.join(mode.name for mode in self.modes)}")

    def wrapper(self, mode=None):
        """A buffer-shaped subcircuit around the cell in one mode, or None when it is a buffer."""
        mode = mode or self.modes[0]
        if self.ports == BUFFER_PORTS and not mode.held and not mode.inverts:
            return None
        held = dict(self.held)
        for port, rail in mode.held:
            if port in held:
                raise UcslicesError(f"{self.name}: port {port} is held in every mode and in mode {mode.name}")
            held[port] = rail
        missing = [port for port in BUFFER_PORTS if port not in self.ports]
        if missing:
            raise UcslicesError(f"{self.name}: no port {', '.join(missing)}, which every deck connects")
        swapped = {"Z": "ZN", "ZN": "Z"} if mode.inverts else {}
        nodes = []
        for port in self.ports:
            if port in BUFFER_PORTS:
                nodes.append(swapped.get(port, port))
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


def _held(**levels):
    return tuple((port, "VDD" if level else "VSS") for port, level in levels.items())


# B = 1 inverts, so that row is run with Z and ZN swapped. FEED and FEEDN only
# cross the cell.
XOR2 = Mcml("ucml_xor2", function="xor",
            ports=("A", "AN", "B", "BN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS", "FEED", "FEEDN"),
            held=(("FEED", "VDD"), ("FEEDN", "VDD")),
            modes=(Mode("b0", _held(B=0, BN=1)), Mode("b1", _held(B=1, BN=0), inverts=True)))

# Settings of FAST and SLOW, named as in the ucml_dly bench. FAST = SLOW = 0
# gives each path one half tail as FAST = SLOW = 1 does, only from the other
# lower pair, so the table runs 1 1 alone. The bench measures both: their
# delays and swings agree within 0.1 ps and 1 mV (doc/datasheets/ucml_dly.md),
# and the Verilog model gives 0 0 the row of 1 1.
DLY = Mcml("ucml_dly", function="delay",
           ports=("A", "AN", "FAST", "FASTN", "SLOW", "SLOWN", "Z", "ZN", "VBN", "VBP", "VDD", "VSS"),
           modes=(Mode("fast", _held(FAST=1, FASTN=0, SLOW=0, SLOWN=1)),
                  Mode("slow", _held(FAST=0, FASTN=1, SLOW=1, SLOWN=0)),
                  Mode("mid", _held(FAST=1, FASTN=0, SLOW=1, SLOWN=0))))

CELLS = {cell.name: cell for cell in (
    Mcml("ucml_buf"),
    Mcml("ucml_buf2"),
    XOR2,
    DLY,
)}


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise UcslicesError(f"{name} is no MCML cell known here, expected one of {', '.join(CELLS)}") from None
