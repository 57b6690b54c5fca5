"""Figures of an MCML cell from the lines that the characterisation deck prints."""

import math
import re

from ..errors import UcslicesError

# a rate counts as reached when the output's peak to peak is this share of its full swing
REACH = 0.9

RAW = [
    "z_low_v", "z_high_v", "zn_low_v", "zn_high_v",
    "tail_a", "delay_rise_s", "delay_fall_s", "load_charge_c", "self_cap_f",
]

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def number(name, text):
    """A printed value as a finite float; ngspice's 'failed', nan or nothing is an error."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise UcslicesError(f"{name} is {text!r}, not a number")
    return value


def printed(text, names):
    """Values printed as 'name = value' for each wanted name, which must appear once."""
    seen = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            seen.setdefault(match.group(1), []).append(match.group(2))

    values = {}
    for name in names:
        found = seen.get(name, [])
        if not found:
            raise UcslicesError(f"measure {name} is missing from the simulator's output")
        if len(found) > 1:
            raise UcslicesError(f"measure {name} is printed {len(found)} times")
        values[name] = number(name, found[0].split()[0] if found[0] else "")
    return values


def lesser(first, second):
    return first if first <= second else second


def highest_rate(peaks, full):
    """Highest rate, in Mb/s from a list of (rate, peak to peak), up to which every rate reaches REACH of full."""
    reached = None
    for rate, peak in sorted(peaks):
        if peak < REACH * full:
            break
        reached = rate
    else:
        top = max(rate for rate, _ in peaks)
        raise UcslicesError(
            f"the output reaches {REACH:.0%} of its swing at every rate up to {top:g} Mb/s, "
            "so the list of rates must go higher")
    if reached is None:
        low = min(rate for rate, _ in peaks)
        raise UcslicesError(f"the output misses {REACH:.0%} of its swing already at {low:g} Mb/s")
    return reached


def peak_name(rate):
    return f"diff_pp_v_{rate}"


def figures(text, rates, step_v):
    """Table figures from the deck's printed output."""
    raw = printed(text, RAW + [peak_name(rate) for rate in rates])

    z_swing = raw["z_high_v"] - raw["z_low_v"]
    zn_swing = raw["zn_high_v"] - raw["zn_low_v"]
    positive = {
        "swing of Z": z_swing,
        "swing of ZN": zn_swing,
        "tail current": raw["tail_a"],
        "rise delay": raw["delay_rise_s"],
        "fall delay": raw["delay_fall_s"],
        "load charge": -raw["load_charge_c"],
        "own capacitance": raw["self_cap_f"],
    }
    for what, value in positive.items():
        if value <= 0:
            raise UcslicesError(f"{what} came out as {value:g}, which is no measurement")

    peaks = [(rate, raw[peak_name(rate)]) for rate in rates]
    return {
        "swing_v": lesser(z_swing, zn_swing),
        "tail_ua": raw["tail_a"] * 1e6,
        "load_ff": -raw["load_charge_c"] / step_v * 1e15,
        "self_ff": raw["self_cap_f"] * 1e15,
        "delay_rise_ps": raw["delay_rise_s"] * 1e12,
        "delay_fall_ps": raw["delay_fall_s"] * 1e12,
        "rate_gbps": highest_rate(peaks, z_swing + zn_swing) / 1000,
    }
