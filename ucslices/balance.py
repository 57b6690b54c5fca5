"""Coupling of each differential pair of an MCML cell into its bias lines.

Every edge of a pair moves its two nets by the swing in opposite senses, so
the charge it puts on VBN or VBP cancels only where both nets couple to the
line alike. What is left kicks the bias at each edge, and the tail current or
the loads follow until the bias settles. The kick is judged against the
cell's own tail gate capacitance, which holds VBN against it. The model's Cgg
of a 12 um by 0.5 um tail at its operating point is 48.1 fF against Cox W L of
92.5 fF, so the gates count 0.52 of Cox W L. 2 mV on VBN moves the tail current by about 2% at the
tails' overdrive of about 0.2 V. VBP is held by the replica loop's
compensation, which is at least as large per gate, so the same figure bounds it.
"""

import math
import re
from pathlib import Path

from .char import mcml
from .char.hand import COX_FF_UM2
from .errors import UcslicesError

BIAS = ("VBN", "VBP")

# differential pairs that switch with data, with inner nets as the extractor names
# them; B/BN and the ucml_dly controls are static
PAIRS = {
    "ucml_buf": [("A", "AN"), ("Z", "ZN")],
    "ucml_buf2": [("A", "AN"), ("Z", "ZN")],
    "ucml_xor2": [("A", "AN"), ("Z", "ZN"), ("FEED", "FEEDN")],
    "ucml_dly": [("A", "AN"), ("Z", "ZN"), ("m", "mn")],
}

LIMIT_MV = 2.0

# share of Cox W L that a biased tail gate presents
GATE_SHARE = 0.52

_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_MOS = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$", re.IGNORECASE)
_SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)(u|n)?\b")
_UNITS = {"u": 1.0, "n": 1e-3, None: 1e6}


def _number(text, line_number, path):
    try:
        value = float(text)
    except ValueError:
        raise UcslicesError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise UcslicesError(f"{path}:{line_number}: {text!r} is not a finite number")
    return value


def read(path, cell):
    """Wiring capacitance between nets (fF), the gate area on VBN (um2) and the nets of one extracted cell."""
    path = Path(path)
    if not path.is_file():
        raise UcslicesError(f"{path} is missing; run signoff extract first")
    couplings = {}
    nets = set()
    vbn_area = 0.0
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*") or line.startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                nets.update(words[2:])
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            match = _CAP.match(line)
            if not match:
                raise UcslicesError(f"{path}:{number}: cannot read the capacitor line {line!r}")
            first, second, value = match.groups()
            nets.update((first, second))
            farads = _number(value, number, path)
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + farads * 1e15
        elif head.startswith("x"):
            match = _MOS.match(line)
            if not match:
                continue
            gate = match.group(2)
            nets.update(match.group(index) for index in range(1, 5))
            sizes = {name.lower(): _number(value, number, path) * _UNITS[unit]
                     for name, value, unit in _SIZE.findall(match.group(6))}
            if "w" not in sizes or "l" not in sizes:
                raise UcslicesError(f"{path}:{number}: transistor without w and l")
            if gate == "VBN":
                vbn_area += sizes["w"] * sizes["l"]
    if vbn_area <= 0:
        raise UcslicesError(f"{path}: no subcircuit {cell} with a tail on VBN")
    return couplings, vbn_area, nets


def kicks(couplings, vbn_area, pairs, swing_v):
    """(pair, bias line, imbalance fF, kick mV) for each pair and line."""
    tail_ff = GATE_SHARE * COX_FF_UM2 * vbn_area
    rows = []
    for true, complement in pairs:
        for line in BIAS:
            imbalance = couplings.get(frozenset((true, line)), 0.0) - couplings.get(frozenset((complement, line)), 0.0)
            rows.append((f"{true}/{complement}", line, imbalance, 1e3 * swing_v * abs(imbalance) / tail_ff))
    return rows


def worst(rows):
    return max(rows, key=lambda row: row[3])


def check(cell, netlist, limit_mv=LIMIT_MV, swing_v=None):
    """Report lines for one cell, and whether every kick is within the limit."""
    if cell not in PAIRS:
        raise UcslicesError(f"no differential pairs are listed for {cell}, expected one of {', '.join(PAIRS)}")
    swing_v = mcml.SWING_V if swing_v is None else swing_v
    couplings, vbn_area, nets = read(netlist, cell)
    absent = [net for pair in PAIRS[cell] for net in pair if net not in nets]
    if absent:
        raise UcslicesError(f"{netlist}: {cell} has no net {', '.join(absent)}")
    rows = kicks(couplings, vbn_area, PAIRS[cell], swing_v)
    lines = [f"{cell} {pair} on {line}: {imbalance:+.3f} fF, {kick:.2f} mV"
             for pair, line, imbalance, kick in rows]
    pair, line, _, kick = worst(rows)
    passed = kick <= limit_mv
    lines.append(f"{cell}: worst kick {kick:.2f} mV ({pair} on {line}), limit {limit_mv:g} mV, "
                 f"{'met' if passed else 'missed'}")
    return lines, passed


def pending_cells(path):
    """Cells that signoff/pending lists as known misses of this check (rows balance:CELL)."""
    path = Path(path)
    if not path.is_file():
        raise UcslicesError(f"{path} is missing")
    cells = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("balance:"):
            cells.add(words[0].split(":", 1)[1])
    return cells


def run(cells, netlists="build/extracted", pending="signoff/pending"):
    """Check each cell; a miss listed in pending is printed and does not fail, and a listed pass fails."""
    listed = pending_cells(pending)
    unknown = sorted(listed - set(PAIRS))
    if unknown:
        raise UcslicesError(f"{pending} lists balance rows for {', '.join(unknown)}, which have no pairs")
    failures = []
    report = []
    for cell in cells:
        lines, passed = check(cell, Path(netlists) / f"{cell}.spice")
        report += lines
        if not passed and cell not in listed:
            failures.append(f"{cell} kicks its bias past {LIMIT_MV:g} mV")
        if passed and cell in listed:
            failures.append(f"{cell} now meets the limit, so its balance row must leave {pending}")
        if not passed and cell in listed:
            report.append(f"{cell}: listed in {pending} as a known miss")
    return report, failures
