"""Figures of an MCML cell from the lines that the characterisation deck prints."""

import math
import re
from pathlib import Path

from ..errors import UcslicesError
from . import eye

# a rate counts as reached when the output's peak to peak is this share of its full swing
REACH = 0.9

RAW = [
    "z_low_v", "z_high_v", "zn_low_v", "zn_high_v",
    "tail_a", "delay_rise_s", "delay_fall_s", "load_charge_c", "self_cap_f",
    "z_rise_s", "z_fall_s", "zn_rise_s", "zn_fall_s",
]

CHAIN = [
    "chain_points", "chain_z_low_v", "chain_z_high_v", "chain_zn_low_v", "chain_zn_high_v",
    "steer_hold_z_a", "steer_hold_zn_a", "steer_off_z_a", "steer_off_zn_a",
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


def printed(text, names, optional=()):
    """Values printed as 'name = value' for each wanted name, which must appear once.

    A name in optional may be absent, and is then left out of the result.
    """
    wanted = set(names) | set(optional)
    seen = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in wanted:
            seen.setdefault(match.group(1), []).append(match.group(2))

    values = {}
    for name in [*names, *optional]:
        found = seen.get(name, [])
        if not found:
            if name in optional:
                continue
            raise UcslicesError(f"measure {name} is missing from the simulator's output")
        if len(found) > 1:
            raise UcslicesError(f"measure {name} is printed {len(found)} times")
        values[name] = number(name, found[0].split()[0] if found[0] else "")
    return values


def lesser(first, second):
    return first if first <= second else second


def highest_rate(peaks, full):
    """Rate, in Mb/s from a list of (rate, peak to peak), at which the output falls to REACH of full.

    The peak is taken as linear in rate between the last rate that reaches and
    the first that misses, since the list's steps are a quarter of the figure.
    """
    target = REACH * full
    reached = None
    for rate, peak in sorted(peaks):
        if peak < target:
            break
        reached = (rate, peak)
    else:
        top = max(rate for rate, _ in peaks)
        raise UcslicesError(
            f"the output reaches {REACH:.0%} of its swing at every rate up to {top:g} Mb/s, "
            "so the list of rates must go higher")
    if reached is None:
        low = min(rate for rate, _ in peaks)
        raise UcslicesError(f"the output misses {REACH:.0%} of its swing already at {low:g} Mb/s")
    last, last_peak = reached
    return last + (rate - last) * (last_peak - target) / (last_peak - peak)


def peak_name(rate):
    return f"diff_pp_v_{rate}"


def peaks(raw, rates, full):
    """(rate, peak to peak) up to the first rate that misses REACH of full.

    The deck stops at that rate, so the rates above it print nothing.
    """
    found = []
    for rate in sorted(rates):
        name = peak_name(rate)
        if found and found[-1][1] < REACH * full:
            if name in raw:
                raise UcslicesError(f"{name} is printed although {found[-1][0]:g} Mb/s already missed")
            continue
        if name not in raw:
            raise UcslicesError(f"measure {name} is missing from the simulator's output")
        found.append((rate, raw[name]))
    return found


def figures(text, rates, step_v):
    """Table figures from the stage deck's printed output."""
    ordered = sorted(rates)
    raw = printed(text, RAW + [peak_name(ordered[0])], [peak_name(rate) for rate in ordered[1:]])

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
        "rise time of Z": raw["z_rise_s"],
        "fall time of Z": raw["z_fall_s"],
        "rise time of ZN": raw["zn_rise_s"],
        "fall time of ZN": raw["zn_fall_s"],
    }
    for what, value in positive.items():
        if value <= 0:
            raise UcslicesError(f"{what} came out as {value:g}, which is no measurement")

    full = z_swing + zn_swing
    return {
        "swing_v": lesser(z_swing, zn_swing),
        "tail_ua": raw["tail_a"] * 1e6,
        "load_ff": -raw["load_charge_c"] / step_v * 1e15,
        "self_ff": raw["self_cap_f"] * 1e15,
        "delay_rise_ps": raw["delay_rise_s"] * 1e12,
        "delay_fall_ps": raw["delay_fall_s"] * 1e12,
        "z_rise_ps": raw["z_rise_s"] * 1e12,
        "z_fall_ps": raw["z_fall_s"] * 1e12,
        "zn_rise_ps": raw["zn_rise_s"] * 1e12,
        "zn_fall_ps": raw["zn_fall_s"] * 1e12,
        "stage_rate_gbps": highest_rate(peaks(raw, rates, full), full) / 1000,
    }


def eye_name(rate):
    return f"eye_{rate}"


def steered_share(hold_z, hold_zn, off_z, off_zn):
    """Share of the outputs' current that the pair steers, from the holding currents, A.

    Each holding source takes its load's current less its pair branch's, and the
    copy with its tails off gives the load's current alone.
    """
    branches = off_z + off_zn - hold_z - hold_zn
    if branches <= 0:
        raise UcslicesError(f"the current into the held outputs came out as {branches:g} A, "
                            "which is no measurement")
    share = (hold_z - hold_zn) / branches
    if not 0 < share <= 1:
        raise UcslicesError(f"the steered share of the tail came out as {share:g}, outside 0 to 1")
    return share


def chain_figures(text, folder, rates):
    """Chain figures from the chain deck's printed output and the waveforms it wrote to folder."""
    raw = printed(text, CHAIN)
    if raw["chain_points"] != 2:
        raise UcslicesError(f"the chain's source sweep gave {raw['chain_points']:g} points, not its two levels")

    z_swing = raw["chain_z_high_v"] - raw["chain_z_low_v"]
    zn_swing = raw["chain_zn_high_v"] - raw["chain_zn_low_v"]
    for what, value in (("chain swing of Z", z_swing), ("chain swing of ZN", zn_swing)):
        if value <= 0:
            raise UcslicesError(f"{what} came out as {value:g}, which is no measurement")
    share = steered_share(raw["steer_hold_z_a"], raw["steer_hold_zn_a"], raw["steer_off_z_a"],
                          raw["steer_off_zn_a"])

    bits = eye.pattern()
    openings = []
    for rate in rates:
        times, values = eye.read_wave(Path(folder) / eye_name(rate))
        openings.append(eye.opening(times, values, bits, 1e-6 / rate))
    full = z_swing + zn_swing
    return {
        "chain_swing_v": lesser(z_swing, zn_swing),
        "steer_pct": share * 100,
        "eye_low_v": openings[rates.index(min(rates))],
        "eye_rate_gbps": eye.crossing(rates, openings, full) / 1000,
    }
