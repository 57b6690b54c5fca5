"""Hand figures of an MCML gate beside a row of the CML table."""

# design load resistance, the loads' drop over the tail current at the design point
R_OHM = 2.5e3


def figures(row, r_ohm=R_OHM):
    """Swing by Ibias R and by the thesis's Ibias R / 2, and the 0.69 R C_L delay, from a row's current and load."""
    ibias = row["tail_ua"] * 1e-6
    c_load = (row["load_ff"] + row["self_ff"]) * 1e-15
    return {
        "ibias_ua": row["tail_ua"],
        "r_kohm": r_ohm / 1e3,
        "c_load_ff": c_load * 1e15,
        "swing_v": ibias * r_ohm,
        "thesis_swing_v": ibias * r_ohm / 2,
        "delay_ps": 0.69 * r_ohm * c_load * 1e12,
    }


# loose enough for a ramp input and the loop's own R, tight enough for a factor of 2
TOLERANCE = 0.30


def compare(row, tolerance=TOLERANCE):
    """Table swing and slower delay beside the hand figures; raises past the tolerance."""
    from ..errors import UcslicesError
    from .table import slower_edge

    sums = figures(row)
    edge, delay = slower_edge(row)
    lines = [
        ("swing_v", row["swing_v"], sums["swing_v"], "Ibias R"),
        (f"delay_{edge}_ps", delay, sums["delay_ps"], "0.69 R C_L"),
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
