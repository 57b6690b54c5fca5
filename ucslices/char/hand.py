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
