"""Hand figures of an MCML gate beside a row of the CML table."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import UcslicesError
from . import eye, mcml, schematic
from .table import slower_edge

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "char_mcml.sp"

# Oxide from the kit's sg13g2_lv_nmos model card (toxo = 2.2404 nm, epsroxo = 3.9).
COX_FF_UM2 = 3.9 * 8.854e-3 / 2.2404e-3

# Transconductance of sg13_lv_pmos at l = 0.13 um in triode, uA/V2, from the load
# rows of doc/sizing.md (Vsd, Vsg - |Vtp| and the conducting branch's current).
LOAD_KP_UA_V2 = {"typ": 83.3, "slow": 67.1}

# a 1010 pattern reaches 90% of the swing when the bit lasts 2 atanh(0.9) time constants
SETTLE = 2 * math.atanh(0.9)

# loose enough for a ramp input and the loop's own R, tight enough for a factor of 2
TOLERANCE = 0.30


@dataclass(frozen=True)
class Design:
    """Sizes from the cell's schematic, its lane load and the char deck's bias fixture."""
    cell: str
    pair_w_um: float
    pair_l_um: float
    pair_fingers: int
    tail_w_um: float
    tail_l_um: float
    load_w_um: float
    load_l_um: float
    gate_w_um: float
    gate_l_um: float
    gates: int
    wire_ff: float
    iref_ua: float
    mirror_w_um: float
    mirror_l_um: float

    @property
    def mirror_ratio(self):
        return (self.tail_w_um / self.tail_l_um) / (self.mirror_w_um / self.mirror_l_um)

    @property
    def tail_ua(self):
        return self.iref_ua * self.mirror_ratio

    @property
    def r_ohm(self):
        """The loads' resistance at the design point, Vsw over the design tail."""
        return mcml.SWING_V / (self.tail_ua * 1e-6)

    def describe(self):
        return (f"{self.cell}: pair {self.pair_w_um:g}/{self.pair_l_um:g} um in {self.pair_fingers} fingers, "
                f"tail {self.tail_w_um:g}/{self.tail_l_um:g} um, load {self.load_w_um:g}/{self.load_l_um:g} um, "
                f"mirror {self.iref_ua:g} uA times {self.mirror_ratio:.4g}, "
                f"{self.gates} gates of {self.gate_w_um:g}/{self.gate_l_um:g} um and {self.wire_ff:g} fF a side")


def design(cell, cells=ROOT / "cells", deck=DECK):
    """The Design of an MCML cell from cells/CELL.cdl, its load gate's CDL and the char deck."""
    spec = mcml.cell(cell)
    own = schematic.buffer(Path(cells) / f"{cell}.cdl", cell)
    gate = own if spec.gate == cell else schematic.buffer(Path(cells) / f"{spec.gate}.cdl", spec.gate)
    mirror = schematic.mirror(deck)
    return Design(
        cell=cell,
        pair_w_um=own.pair.w_um, pair_l_um=own.pair.l_um, pair_fingers=own.pair.fingers,
        tail_w_um=own.tail.w_um, tail_l_um=own.tail.l_um,
        load_w_um=own.load.w_um, load_l_um=own.load.l_um,
        gate_w_um=gate.pair.w_um, gate_l_um=gate.pair.l_um,
        gates=spec.gates, wire_ff=spec.wire_ff,
        iref_ua=mirror.iref_ua, mirror_w_um=mirror.w_um, mirror_l_um=mirror.l_um,
    )


def eye_rate_gbps(delay_ps, stages=eye.STAGES):
    """PRBS7 rate, Gb/s, at which a chain of one-pole stages keeps half its eye.

    One pole of time constant delay / ln 2 is half open after ln 4 time constants
    a bit, and stages in a chain stretch the edge by the root of their count.
    """
    tau_ps = delay_ps / math.log(2)
    return 1e3 / (math.sqrt(stages) * math.log(4) * tau_ps)


def triode_edges(capacitance_f, current_a, beta_a_v2, swing_v=None):
    """(rise, fall) 20% to 80% times, s, of an output with a square-law triode load.

    The load carries current_a at a drop of swing_v, as the replica loop sets it. A
    falling output takes the whole tail, a rising one none of it, so the fall ends
    on the load's incremental resistance at full drop, which is higher than R.
    """
    if swing_v is None:
        swing_v = mcml.SWING_V
    overdrive = current_a / (beta_a_v2 * swing_v) + swing_v / 2
    ratio = overdrive / swing_v
    if ratio <= 1:
        raise UcslicesError(f"the load leaves triode before the full swing (overdrive {overdrive:.3g} V)")
    unit = capacitance_f * swing_v / current_a
    far = 2 * ratio - 1
    fall = far / (far - 1) * math.log((far - 0.8) * 0.8 / ((far - 0.2) * 0.2))
    rise = far / (2 * ratio) * math.log(0.8 * (2 * ratio - 0.2) / (0.2 * (2 * ratio - 0.8)))
    return rise * unit, fall * unit


def figures(row, design):
    """Hand figures for a table row of the design."""
    if row["corner"] not in LOAD_KP_UA_V2:
        raise UcslicesError(f"no load transconductance for corner {row['corner']}, "
                            f"expected one of {', '.join(LOAD_KP_UA_V2)}")
    ibias = row["tail_ua"] * 1e-6
    r_ohm = design.r_ohm
    c_load = (row["load_ff"] + row["self_ff"]) * 1e-15
    _, delay_ps = slower_edge(row)
    tau_ps = delay_ps / math.log(2)

    # edges of the output beside those of its driver, a copy of the cell loaded
    # by one pair gate, the wire and its own drains; cascaded edges add in squares
    beta = LOAD_KP_UA_V2[row["corner"]] * 1e-6 * design.load_w_um / design.load_l_um
    c_driver = (COX_FF_UM2 * design.pair_w_um * design.pair_l_um + design.wire_ff + row["self_ff"]) * 1e-15
    rise, fall = triode_edges(c_load, ibias, beta)
    driver_rise, driver_fall = triode_edges(c_driver, ibias, beta)

    return {
        "ibias_ua": row["tail_ua"],
        "r_kohm": r_ohm / 1e3,
        "c_load_ff": c_load * 1e15,
        "tail_ua": design.tail_ua,
        "load_ff": design.gates * COX_FF_UM2 * design.gate_w_um * design.gate_l_um + design.wire_ff,
        "swing_v": ibias * r_ohm,
        "thesis_swing_v": ibias * r_ohm / 2,
        "delay_ps": 0.69 * r_ohm * c_load * 1e12,
        "stage_rate_gbps": 1e3 / (SETTLE * tau_ps),
        "rise_ps": math.hypot(rise, driver_rise) * 1e12,
        "fall_ps": math.hypot(fall, driver_fall) * 1e12,
        "chain_swing_v": ibias * r_ohm * row["steer_pct"] / 100,
        "eye_low_v": 2 * row["chain_swing_v"],
        "eye_rate_gbps": eye_rate_gbps(delay_ps),
    }


def compare(row, design, tolerance=TOLERANCE):
    """Table figures beside the hand figures; raises past the tolerance."""
    sums = figures(row, design)
    edge, delay = slower_edge(row)
    lines = [
        ("tail_ua", row["tail_ua"], sums["tail_ua"], "IREF times the mirror ratio"),
        ("load_ff", row["load_ff"], sums["load_ff"], "gates of Cox W L and the wire"),
        ("swing_v", row["swing_v"], sums["swing_v"], "Ibias R"),
        (f"delay_{edge}_ps", delay, sums["delay_ps"], "0.69 R C_L"),
        ("stage_rate_gbps", row["stage_rate_gbps"], sums["stage_rate_gbps"], "one pole of the slower delay"),
        ("z_rise_ps", row["z_rise_ps"], sums["rise_ps"], "triode load rise with the driver's"),
        ("zn_rise_ps", row["zn_rise_ps"], sums["rise_ps"], "triode load rise with the driver's"),
        ("z_fall_ps", row["z_fall_ps"], sums["fall_ps"], "triode load fall with the driver's"),
        ("zn_fall_ps", row["zn_fall_ps"], sums["fall_ps"], "triode load fall with the driver's"),
        ("chain_swing_v", row["chain_swing_v"], sums["chain_swing_v"], "Ibias R times the steered share"),
        ("eye_low_v", row["eye_low_v"], sums["eye_low_v"], "the chain's full differential swing"),
        ("eye_rate_gbps", row["eye_rate_gbps"], sums["eye_rate_gbps"], "five one-pole stages of the slower delay"),
    ]
    report = [design.describe()]
    for name, simulated, hand, formula in lines:
        error = simulated / hand - 1
        report.append(f"{row['cell']} {row['corner']} {name} = {simulated:.4g}, {formula} = {hand:.4g}, "
                      f"{error:+.0%}")
        if abs(error) > tolerance:
            raise UcslicesError(f"{report[-1]}, more than {tolerance:.0%} from the hand figure")
    report.append(f"{row['cell']} {row['corner']} thesis Ibias R/2 = {sums['thesis_swing_v']:.4g}")
    return report
