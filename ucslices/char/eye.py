"""PRBS7 source and eye opening of the chain's last stage."""

import math
from bisect import bisect_left
from pathlib import Path

from ..errors import UcslicesError

# stages of the chain in benches/char_mcml.sp, the fifth one judged
STAGES = 5

# x^7 + x^6 + 1 from a fixed start state
SEED = 0x7F
PERIOD = 127

# bits before and after the judged period: the lead lets the chain settle into the
# pattern, and the trail leaves room for the chain's delay
LEAD_BITS = 8
TRAIL_BITS = 8
BITS = LEAD_BITS + PERIOD + TRAIL_BITS

# sampling phases tried per bit
PHASES = 32

# the eye must stay open by this share of the chain's full differential swing
OPEN = 0.5


class StillOpen(UcslicesError):
    """The eye is open at every rate tried, so the rates must go higher."""


def prbs7(count, seed=SEED):
    """count bits of PRBS7 from a nonzero 7-bit start state."""
    if not 0 < seed < 128:
        raise UcslicesError(f"PRBS7 start state {seed} is not a nonzero 7-bit number")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern():
    """The source's bits: the period's last LEAD_BITS, the whole period, then its first TRAIL_BITS."""
    period = prbs7(PERIOD)
    return period[-LEAD_BITS:] + period + period[:TRAIL_BITS]


def pwl(bits):
    """PWL points of an ideal CML source, one continuation line per edge, in terms of ui and tedge."""
    level = {0: "{vdd - vsw}", 1: "{vdd}"}
    lines = [f"+ 0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            lines.append(f"+ {{{index} * ui}} {level[bits[index - 1]]} "
                         f"{{{index} * ui + tedge}} {level[bits[index]]}")
    return "\n".join(lines)


def read_wave(path):
    """(times, values) of a two-column wrdata file with a header line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise UcslicesError(f"{path.name}: cannot read waveform ({error.strerror})") from None
    if not lines or lines[0].split() != ["time", "dout"]:
        raise UcslicesError(f"{path.name}: the first line is not the header 'time dout'")

    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        try:
            time, value = (float(part) for part in parts)
        except ValueError:
            raise UcslicesError(f"{path.name}:{number}: not a time and a value: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise UcslicesError(f"{path.name}:{number}: not a number: {line.strip()!r}")
        if times and time <= times[-1]:
            raise UcslicesError(f"{path.name}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise UcslicesError(f"{path.name}: no waveform")
    return times, values


def _at(times, values, time):
    index = bisect_left(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        raise UcslicesError(f"the waveform ends at {times[-1]:.4g} s, before {time:.4g} s")
    before, after = times[index - 1], times[index]
    share = (time - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def opening(times, values, bits, ui):
    """Vertical eye opening of a differential waveform, V, over the period after the lead.

    Each bit's sample is taken a fixed lag after the middle of the source's bit, and
    the opening at a lag is the least sample of the ones less the greatest of the
    zeros. The eye centre is the lag, in steps of ui / PHASES up to TRAIL_BITS bits,
    where that opening is largest. A closed eye gives a negative opening.
    """
    judged = range(LEAD_BITS, LEAD_BITS + PERIOD)
    if len(bits) < LEAD_BITS + PERIOD + TRAIL_BITS:
        raise UcslicesError(f"the pattern has {len(bits)} bits, fewer than {BITS}")
    if len({bits[index] for index in judged}) < 2:
        raise UcslicesError("the pattern has only one level, so it has no eye")

    best = -math.inf
    for step in range(TRAIL_BITS * PHASES):
        lag = step * ui / PHASES
        ones, zeros = math.inf, -math.inf
        for index in judged:
            sample = _at(times, values, (index + 0.5) * ui + lag)
            if bits[index]:
                ones = min(ones, sample)
            else:
                zeros = max(zeros, sample)
        best = max(best, ones - zeros)
    return best


def crossing(rates, openings, full):
    """Rate, Mb/s, at which the opening falls through OPEN of full, linear between the listed rates."""
    if len(rates) != len(openings) or not rates:
        raise UcslicesError("the eye has no opening at some rate")
    if full <= 0:
        raise UcslicesError(f"the chain's full swing came out as {full:g} V, which is no measurement")
    points = sorted(zip(rates, openings))
    if len({rate for rate, _ in points}) != len(points):
        raise UcslicesError("a rate of the eye is listed twice")

    limit = OPEN * full
    low_rate, low_open = points[0]
    if low_open < limit:
        raise UcslicesError(f"the eye is open by less than {OPEN:.0%} of the swing already at {low_rate:g} Mb/s")
    for rate, value in points[1:]:
        if value < limit:
            return low_rate + (rate - low_rate) * (low_open - limit) / (low_open - value)
        low_rate, low_open = rate, value
    raise StillOpen(
        f"the eye is open by {OPEN:.0%} of the swing at every rate up to {low_rate:g} Mb/s, "
        "so the list of rates must go higher")
