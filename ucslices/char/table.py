"""The CML table: one row per MCML cell and corner, written by the char command."""

import csv
from pathlib import Path

from ..errors import UcslicesError
from .measure import number

# Column, unit and decimals kept in the file. The swing, delays, edges and
# stage rate are those of one stage driven by a copy of itself, the chain
# figures those of the fifth stage of a chain. Rise and fall are those of
# Z - ZN, whichever edge of A - AN causes them.
FIGURES = [
    ("swing_v", "V", 4),
    ("tail_ua", "uA", 2),
    ("load_ff", "fF", 2),
    ("self_ff", "fF", 2),
    ("delay_rise_ps", "ps", 1),
    ("delay_fall_ps", "ps", 1),
    ("z_rise_ps", "ps", 1),
    ("z_fall_ps", "ps", 1),
    ("zn_rise_ps", "ps", 1),
    ("zn_fall_ps", "ps", 1),
    ("stage_rate_gbps", "Gb/s", 2),
    ("chain_swing_v", "V", 4),
    ("steer_pct", "%", 1),
    ("eye_low_v", "V", 4),
    ("eye_rate_gbps", "Gb/s", 2),
    ("vdd_v", "V", 2),
    ("temp_c", "C", 0),
]

COLUMNS = ["cell", "mode", "corner", "netlist"] + [name for name, _, _ in FIGURES]


def write(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            cells = [row["cell"], row["mode"], row["corner"], row["netlist"]]
            cells += [f"{row[name]:.{decimals}f}" for name, _, decimals in FIGURES]
            writer.writerow(cells)
    return path


def read(path):
    """Rows of a CML table by (cell, mode), with every figure a float."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise UcslicesError(f"{path}: cannot read CML table ({error.strerror})") from None

    reader = csv.DictReader(text.splitlines())
    header = reader.fieldnames or []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise UcslicesError(f"{path}: column {missing[0]} is missing")

    rows = {}
    for line, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise UcslicesError(f"{path}:{line}: the row does not have {len(header)} fields")
        cell, mode = record["cell"].strip(), record["mode"].strip()
        if not cell:
            raise UcslicesError(f"{path}:{line}: no cell name")
        if not mode:
            raise UcslicesError(f"{path}:{line}: {cell} has no mode")
        if (cell, mode) in rows:
            raise UcslicesError(f"{path}:{line}: {cell} in mode {mode} appears twice")
        row = {"cell": cell, "mode": mode, "corner": record["corner"].strip(), "netlist": record["netlist"].strip()}
        for name, _, _ in FIGURES:
            try:
                row[name] = number(name, record[name].strip())
            except UcslicesError as error:
                raise UcslicesError(f"{path}:{line}: {error}") from None
        rows[(cell, mode)] = row
    if not rows:
        raise UcslicesError(f"{path}: no rows")
    return rows


def of_cell(rows, cell, path):
    """{mode: row} of one cell, from rows as read() gives them."""
    found = {mode: row for (name, mode), row in rows.items() if name == cell}
    if not found:
        raise UcslicesError(f"{path} has no row for {cell}")
    return found


def slower_edge(row):
    """The larger of the rise and fall delays, in ps, with the edge's name."""
    rise, fall = row["delay_rise_ps"], row["delay_fall_ps"]
    return ("rise", rise) if rise >= fall else ("fall", fall)
