"""Hand figures of an MCML gate beside a row of the CML table."""

import math

from ..errors import UcslicesError
from .table import slower_edge

# design load resistance, the loads' drop over the tail current at the design point
R_OHM = 2.5e3

# fixture mirror: 50 uA into a 1.6667 um reference for a 4 um tail
IREF_UA = 50.0
TAIL_RATIO = 4.0 / 1.6667

# lane load of ucml_buf: three pair gates of 4 um by 0.13 um and 2 fF of wire.
# Oxide from the kit's sg13g2_lv_nmos model card (toxo = 2.2404 nm, epsroxo = 3.9).
COX_FF_UM2 = 3.9 * 8.854e-3 / 2.2404e-3
GATES, GATE_W_UM, GATE_L_UM, WIRE_FF = 3, 4.0, 0.13, 2.0

# a 1010 pattern reaches 90% of the swing when the bit lasts 2 atanh(0.9) time constants
SETTLE = 2 * math.atanh(0.9)

# loose enough for a ramp input and the loop's own R, tight enough for a factor of 2
TOLERANCE = 0.30


def figures(row, r_ohm=R_OHM):
    """Hand figures for the current, load, swing, delay and rate of a table row."""
    ibias = row["tail_ua"] * 1e-6
    c_load = (row["load_ff"] + row["self_ff"]) * 1e-15
    _, delay_ps = slower_edge(row)
    tau_ps = delay_ps / math.log(2)
    return {
        "ibias_ua": row["tail_ua"],
        "r_kohm": r_ohm / 1e3,
        "c_load_ff": c_load * 1e15,
        "tail_ua": IREF_UA * TAIL_RATIO,
        "load_ff": GATES * COX_FF_UM2 * GATE_W_UM * GATE_L_UM + WIRE_FF,
        "swing_v": ibias * r_ohm,
        "thesis_swing_v": ibias * r_ohm / 2,
        "delay_ps": 0.69 * r_ohm * c_load * 1e12,
        "rate_gbps": 1e3 / (SETTLE * tau_ps),
    }


def compare(row, tolerance=TOLERANCE):
    """Table figures beside the hand figures; raises past the tolerance."""
    sums = figures(row)
    edge, delay = slower_edge(row)
    lines = [
        ("tail_ua", row["tail_ua"], sums["tail_ua"], "IREF times the mirror ratio"),
        ("load_ff", row["load_ff"], sums["load_ff"], "three gates of Cox W L and the wire"),
        ("swing_v", row["swing_v"], sums["swing_v"], "Ibias R"),
        (f"delay_{edge}_ps", delay, sums["delay_ps"], "0.69 R C_L"),
        ("rate_gbps", row["rate_gbps"], sums["rate_gbps"], "one pole of the slower delay"),
    ]
    report = []
    for name, simulated, hand, formula in lines:
        error = simulated / hand - 1
        report.append(f"{row['cell']} {row['corner']} {name} = {simulated:.4g}, {formula} = {hand:.4g}, "
                      f"{error:+.0%}")
        if abs(error) > tolerance:
            raise UcslicesError(f"{report[-1]}, more than {tolerance:.0%} from the hand figure")
    report.append(f"{row['cell']} {row['corner']} thesis Ibias R/2 = {sums['thesis_swing_v']:.4g}")
    return report
