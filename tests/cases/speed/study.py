"""Speed study of the MCML design point: runs the decks of this folder and prints their figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from ucslices.errors import UcslicesError  # noqa: E402

LIMITS = [ROOT / "signoff" / "ucslices.limits.toml", ROOT / "signoff" / "ucslices-corners.limits.toml"]

# at most three ngspice runs at once, one thread each
JOBS = 3
TIMEOUT_S = 1800

# least lane swing of a 1010 pattern, V, and the eye's least share of the swing
SWING_V = 0.25
EYE_SHARE = 0.5

# data rates of the eye and swing search, Gb/s
RATES = [2, 3, 4, 5, 6, 7, 8]

# source: low and then high for LEAD_NS each, then 1010 and two PRBS7 periods
LEAD_NS = 1.5
TOGGLES = 32
EDGE_PS = 20.0
PRBS_SEED = 0x7F

# latest lane delay that the eye search tries, ns
LATEST_NS = 2.0

BASE = {
    "vsw": 0.30, "iref": 50e-6,
    "wp": 4e-6, "np": 4, "wl": 2e-6, "nl": 4,
    "wt": 1e-6, "lt": 0.25e-6, "nt": 4, "ws": 4e-6, "ns": 4,
    "wd": 1.6667e-6, "ngd": 1,
    "drive": 1, "drive_dly": 1, "split": 0, "fast": 1, "slow": 0,
    "cwire": 2e-15, "cfeed": 2e-15, "cpin": 0.0, "cpout": 0.0,
}


def point(**changes):
    unknown = set(changes) - set(BASE)
    if unknown:
        raise UcslicesError(f"unknown design parameter {sorted(unknown)[0]}")
    return dict(BASE, **changes)


# Design points by swing (v34 is 0.34 V). TAIL is the new tail: 12 fingers of
# 1 um by 0.5 um on a diode of 5 such fingers, so it carries 12/5 of IREF, and
# 8 um switches under the two-level gates. The old point keeps its 4 um by
# 0.25 um tail on a 1.6667 um diode, and 4 um switches.
TAIL = {"wt": 1e-6, "nt": 12, "wd": 5e-6, "ngd": 5, "lt": 0.5e-6, "ws": 8e-6, "ns": 8}

POINTS = {
    "old": point(),
    "v30": point(**TAIL),
    "v33": point(vsw=0.33, **TAIL),
    "v34": point(vsw=0.34, **TAIL),
    "v35": point(vsw=0.35, **TAIL),
    "v34_tail375": point(vsw=0.34, **dict(TAIL, lt=0.375e-6)),
    "v34_switch4": point(vsw=0.34, **dict(TAIL, ws=4e-6, ns=4)),
    "v34_pair3": point(vsw=0.34, wp=3e-6, np=3, **TAIL),
    "v35_pair3": point(vsw=0.35, wp=3e-6, np=3, **TAIL),
    "v34_pair2p5": point(vsw=0.34, wp=2.5e-6, np=2, **TAIL),
    "v34_loads1p5": point(vsw=0.34, wl=1.5e-6, **TAIL),
    "v33_drive2": point(vsw=0.33, drive=2, **TAIL),
    "v34_drive2": point(vsw=0.34, drive=2, **TAIL),
    "v34_split": point(vsw=0.34, split=1, **TAIL),
    "v34_drive2_dly2": point(vsw=0.34, drive=2, drive_dly=2, **TAIL),
    "v34_drive2_slowpath": point(vsw=0.34, drive=2, fast=0, slow=1, **TAIL),
    "v35_drive2": point(vsw=0.35, drive=2, **TAIL),
}

LANE_STAGES = ["dly", "buf", "xor2", "and2", "mux2"]
FO3_STAGES = ["s1", "s2", "s3", "s4", "s5"]


def corners(paths=LIMITS):
    """Corners of the limits files, by name: (section, temp, vdd)."""
    found = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise UcslicesError(f"{Path(path).name}: cannot read corners ({error})") from None
        for entry in data.get("corner", []):
            try:
                found[entry["name"]] = (f"mos_{entry['process']}", float(entry["temp"]), float(entry["vdd"]))
            except (KeyError, TypeError, ValueError):
                raise UcslicesError(f"{Path(path).name}: a corner lacks name, process, temp or vdd") from None
    if not found:
        raise UcslicesError("no corner in the limits files")
    return found


def prbs7(count, seed=PRBS_SEED):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit start state."""
    if not 0 < seed < 128:
        raise UcslicesError(f"PRBS7 start state {seed} is not a nonzero 7-bit number")
    state, bits = seed, []
    for _ in range(count):
        bits.append(state & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def pattern():
    """The bits after the lead: 1010 toggles, then two PRBS7 periods."""
    return [index % 2 for index in range(TOGGLES)] + prbs7(254)


def pwl(bits, ui_ns, high, low, lead_ns=LEAD_NS, edge_ps=EDGE_PS):
    """(time in ns, level) corners of a source that is low, then high, for
    lead_ns each, then sends bits at ui_ns a bit; and the time it ends."""
    edge = edge_ps * 1e-3
    if edge >= ui_ns:
        raise UcslicesError(f"a {edge_ps:g} ps edge does not fit a {ui_ns * 1e3:g} ps bit")
    levels = [0, 1] + list(bits)
    starts = [0.0, lead_ns] + [2 * lead_ns + index * ui_ns for index in range(len(bits))]
    corners_found = [(0.0, low)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            corners_found.append((starts[index], high if levels[index - 1] else low))
            corners_found.append((starts[index] + edge, high if levels[index] else low))
    stop = starts[-1] + ui_ns
    corners_found.append((stop, high if levels[-1] else low))
    return corners_found, stop


def source_deck(corners_found, high, low, stop_ns, step_ps):
    """source.inc: S and SN as PWL sources, with the run's time step and stop."""
    lines = []
    for name, flip in (("S", False), ("SN", True)):
        lines.append(f"V{name.lower()} {name} 0 PWL(")
        for time, level in corners_found:
            lines.append(f"+ {time:.6f}n {high + low - level if flip else level:.6f}")
        lines.append("+ )")
    lines.append(f".csparam tstep = {step_ps * 1e-12:.4e}")
    lines.append(f".csparam tstop = {stop_ns * 1e-9:.6e}")
    return "\n".join(lines) + "\n"


def point_deck(values):
    return "".join(f".param {key} = {values[key]:.6g}\n" for key in sorted(values))


def corner_deck(section, temp, vdd):
    return f".lib cornerMOSlv.lib {section}\n.temp {temp:g}\n.param vdd = {vdd:g}\n"


def drawn_buffers(netlists):
    """buf.inc that wraps the extracted ucml_buf and ucml_buf2. k copies of a cell in
    parallel stand for a gate of k times its drive, and so does a pair of
    ucml_buf where no ucml_buf2 was extracted."""
    folder = Path(netlists)
    first = folder / "ucml_buf.spice"
    if not first.is_file():
        raise UcslicesError(f"{first} is missing; run signoff extract signoff/ucslices.toml ucml_buf")
    second = folder / "ucml_buf2.spice"
    lines = [f".include {first.resolve()}", ".subckt buf A AN Z ZN VBN VBP VDD VSS k=1",
             "Xcell A AN Z ZN VBN VBP VDD VSS ucml_buf m={k}", ".ends"]
    if second.is_file():
        lines += [f".include {second.resolve()}", ".subckt buf2 A AN Z ZN VBN VBP VDD VSS",
                  "Xcell A AN Z ZN VBN VBP VDD VSS ucml_buf2", ".ends"]
    else:
        lines += [".subckt buf2 A AN Z ZN VBN VBP VDD VSS",
                  "Xcell A AN Z ZN VBN VBP VDD VSS ucml_buf m=2", ".ends"]
    return "\n".join(lines) + "\n"


def spice_number(text):
    """A SPICE value with its scale letter (f, p, n, u, m, k or none), as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if not match or match.group(2)[:1] not in scale or match.group(2).startswith("meg"):
        raise UcslicesError(f"value {text!r} is not a SPICE number")
    return float(match.group(1)) * scale[match.group(2)[:1]]


def pin_capacitance(netlist, pins):
    """Sum of the extracted capacitors that touch each pin, in F."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise UcslicesError(f"{netlist}: cannot read extracted netlist ({error.strerror})") from None
    sums = {pin: 0.0 for pin in pins}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise UcslicesError(f"{netlist}: capacitor line {line.strip()!r} has no value")
        value = spice_number(words[3])
        for pin in pins:
            if pin in words[1:3]:
                sums[pin] += value
    return sums


def simulate(folder, deck, files):
    """One ngspice run of deck in folder, with the given include files; returns its log."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise UcslicesError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise UcslicesError(f"{spiceinit} is missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder)
    for name in ("gates.inc", "lane.inc"):
        shutil.copy(HERE / name, folder)
    for name, text in files.items():
        (folder / name).write_text(text)

    # the machine's PDK names another kit, and the .spiceinit reads it
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(HERE / deck)], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise UcslicesError(f"ngspice took more than {TIMEOUT_S} s on {deck} in {folder}") from None
    except OSError as error:
        raise UcslicesError(f"cannot start ngspice ({error.strerror})") from None
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^\s*Error|Simulation interrupted", result.stdout, re.M):
        raise UcslicesError(f"ngspice failed on {deck}, see {folder / 'run.log'}")
    return result.stdout


def printed(text, names=()):
    """The name = number lines of a log, as floats; each of names must be there."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise UcslicesError(f"{match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise UcslicesError(f"{match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    for name in names:
        if name not in found:
            raise UcslicesError(f"{name} is missing from the log")
    return found


def waves(path, count):
    """Times in ns and count signals from a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise UcslicesError(f"{path}: cannot read waveforms ({error})") from None
    if table.shape[1] != 2 * count or len(table) < 10:
        raise UcslicesError(f"{path}: expected {count} waveforms over 10 points or more")
    return table[:, 0] * 1e9, [table[:, 2 * index + 1] for index in range(count)]


def eye(time, signal, bits, start_ns, ui_ns, latest_ns):
    """Largest vertical opening of a differential signal's eye over a bit pattern.

    Bit n is sent at start_ns + n ui_ns. Every delay up to latest_ns is tried
    in steps of ui_ns/40, each bit sampled at its start plus the delay.
    Returns (opening, delay), the opening negative for a closed eye.
    """
    bits = np.asarray(bits)
    if len(bits) == 0 or bits.min() == bits.max():
        raise UcslicesError("the pattern needs both levels to have an eye")
    starts = start_ns + np.arange(len(bits)) * ui_ns
    if starts[-1] + latest_ns > time[-1]:
        raise UcslicesError(f"the run ends at {time[-1]:.3f} ns, before the last bit and {latest_ns:g} ns more")
    best, best_delay = -math.inf, 0.0
    for delay in np.arange(0.0, latest_ns, ui_ns / 40):
        samples = np.interp(starts + delay, time, signal)
        opening = samples[bits == 1].min() - samples[bits == 0].max()
        if opening > best:
            best, best_delay = opening, delay
    return float(best), float(best_delay)


def crossing(time, signal, after_ns, rising):
    """First time after after_ns at which signal crosses zero in one direction."""
    mask = time > after_ns
    times, values = time[mask], signal[mask]
    beyond = values > 0 if rising else values < 0
    found = np.nonzero(~beyond[:-1] & beyond[1:])[0]
    if len(found) == 0:
        raise UcslicesError(f"no {'rising' if rising else 'falling'} zero crossing after {after_ns:g} ns")
    index = found[0]
    step = values[index + 1] - values[index]
    return float(times[index] + (times[index + 1] - times[index]) * (0 - values[index]) / step)


def rate_at(rates, values, level):
    """Rate at which values, falling with the rate, first pass below level, by
    linear interpolation on the grid; None below the first rate, inf past the last."""
    if len(rates) != len(values) or not rates:
        raise UcslicesError("rates and figures differ in length")
    if list(rates) != sorted(set(rates)):
        raise UcslicesError("the rates must rise")
    if values[0] < level:
        return None
    for index in range(1, len(rates)):
        if values[index] < level:
            above, below = values[index - 1], values[index]
            return rates[index - 1] + (rates[index] - rates[index - 1]) * (above - level) / (above - below)
    return math.inf


def analyse(path, count, bits, rate, stages):
    """Settled swing, eye and 1010 swing at the last node, and each stage's delay."""
    ui = 1.0 / rate
    time, signals = waves(path, count)
    nodes, true, complement = signals[:-2], signals[-2], signals[-1]
    out = nodes[-1]
    full = np.interp(2 * LEAD_NS * 0.99, time, out) - np.interp(LEAD_NS * 0.98, time, out)
    toggles_end = 2 * LEAD_NS + TOGGLES * ui
    window = (time > toggles_end - TOGGLES // 2 * ui) & (time < toggles_end)
    swing = min(np.ptp(true[window]), np.ptp(complement[window]))
    opening, _ = eye(time, out, bits[TOGGLES + 127:], toggles_end + 127 * ui, ui, LATEST_NS)
    figures = {"full_v": float(full), "eye_v": opening, "eye_share": opening / full,
               "swing_1010_v": float(swing)}
    for index, name in enumerate(stages):
        for edge, after, rising in (("rise", LEAD_NS * 0.99, True), ("fall", 2 * LEAD_NS * 0.99, False)):
            delay = crossing(time, nodes[index + 1], after, rising) - crossing(time, nodes[index], after, rising)
            figures[f"{name}_{edge}_ps"] = delay * 1e3
    return figures


def transient(values, corner, deck, rate, folder, buffers):
    section, temp, vdd = corner
    bits = pattern()
    high, low = vdd, vdd - values["vsw"]
    corners_found, stop = pwl(bits, 1.0 / rate, high, low)
    step = min(5.0, 1e3 / rate / 40)
    files = {"corner.inc": corner_deck(section, temp, vdd), "point.inc": point_deck(values),
             "buf.inc": buffers, "source.inc": source_deck(corners_found, high, low, stop + LATEST_NS + 0.2, step)}
    simulate(folder, f"{deck}.sp", files)
    stages = LANE_STAGES if deck == "lane" else FO3_STAGES
    return analyse(Path(folder) / f"{deck}.txt", len(stages) + 3, bits, rate, stages)


def static(values, corner, deck, folder, buffers):
    section, temp, vdd = corner
    files = {"corner.inc": corner_deck(section, temp, vdd), "point.inc": point_deck(values), "buf.inc": buffers}
    return printed(simulate(folder, f"{deck}.sp", files))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study.py", description="speed study runs")
    parser.add_argument("points", nargs="+", help=f"design points, of {', '.join(POINTS)}")
    parser.add_argument("--decks", default="dc,lane", help="comma list of dc, mirror, nodes, lane and fo3")
    parser.add_argument("--dc-corners", default=None, help="comma list (default: every corner of the limits files)")
    parser.add_argument("--corners", default="typ,slow", help="comma list for nodes, lane and fo3")
    parser.add_argument("--rates", default=None, help="comma list of Gb/s (default: the study's grid)")
    parser.add_argument("--drawn", default=None, help="folder of the extracted ucml_buf and ucml_buf2")
    parser.add_argument("--bare", action="store_true",
                        help="with --drawn, leave the stand-in gates without the drawn cell's pin wiring")
    parser.add_argument("--label", default="schematic", help="name of the scratch folder and results file")
    args = parser.parse_args(argv)

    try:
        known = corners()
        for name in args.points:
            if name not in POINTS:
                raise UcslicesError(f"no design point {name}")
        decks = args.decks.split(",")
        for deck in decks:
            if deck not in ("dc", "mirror", "nodes", "lane", "fo3"):
                raise UcslicesError(f"no deck {deck}")
        if args.drawn and ("dc" in decks or "mirror" in decks):
            raise UcslicesError("the dc and mirror decks are schematic only, so they cannot run on --drawn")
        dc_corners = args.dc_corners.split(",") if args.dc_corners else list(known)
        speed_corners = args.corners.split(",")
        for corner in dc_corners + speed_corners:
            if corner not in known:
                raise UcslicesError(f"no corner {corner} in the limits files")
        rates = [float(rate) for rate in (args.rates.split(",") if args.rates else RATES)]
        scratch = ROOT / "build" / "speed" / args.label

        buffers = (HERE / "buf.inc").read_text()
        extras = {}
        if args.bare and not args.drawn:
            raise UcslicesError("--bare needs --drawn")
        if args.drawn:
            buffers = drawn_buffers(args.drawn)
            caps = pin_capacitance(Path(args.drawn) / "ucml_buf.spice", ["A", "AN", "Z", "ZN"])
            print(f"wiring of the drawn ucml_buf: {(caps['A'] + caps['AN']) / 2 * 1e15:.2f} fF a data input, "
                  f"{(caps['Z'] + caps['ZN']) / 2 * 1e15:.2f} fF an output")
            if not args.bare:
                extras = {"cpin": (caps["A"] + caps["AN"]) / 2, "cpout": (caps["Z"] + caps["ZN"]) / 2}

        jobs = {}
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for name in args.points:
                values = dict(POINTS[name], **extras)
                for deck in decks:
                    if deck in ("dc", "mirror", "nodes"):
                        for corner in speed_corners if deck == "nodes" else dc_corners:
                            jobs[(name, deck, corner, 0.0)] = pool.submit(
                                static, values, known[corner], deck, scratch / name / corner / deck, buffers)
                        continue
                    for corner in speed_corners:
                        for rate in rates:
                            jobs[(name, deck, corner, rate)] = pool.submit(
                                transient, values, known[corner], deck, rate,
                                scratch / name / corner / f"{deck}_{rate:g}", buffers)
            results = {key: future.result() for key, future in jobs.items()}
    except UcslicesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report(results, args.points, decks, dc_corners, speed_corners, rates)
    out = scratch / "results.json"
    previous = json.loads(out.read_text()) if out.is_file() else {}
    previous.update({"|".join(f"{part:g}" if isinstance(part, float) else part for part in key): value
                     for key, value in results.items()})
    out.write_text(json.dumps(previous, indent=1, sort_keys=True))
    print(f"wrote {out}")
    return 0


def report(results, points, decks, dc_corners, speed_corners, rates):
    for name in points:
        for deck in ("dc", "mirror", "nodes"):
            if deck not in decks:
                continue
            for corner in speed_corners if deck == "nodes" else dc_corners:
                print(f"== {name} {deck} {corner}")
                for key, value in results[(name, deck, corner, 0.0)].items():
                    print(f"{key} = {value:.4g}")
        for deck in ("lane", "fo3"):
            if deck not in decks:
                continue
            stages = LANE_STAGES if deck == "lane" else FO3_STAGES
            for corner in speed_corners:
                print(f"== {name} {deck} {corner}")
                rows = [results[(name, deck, corner, rate)] for rate in rates]
                for rate, figures in zip(rates, rows):
                    print(f"{rate:g} Gb/s: eye {figures['eye_v']:.3f} V of {figures['full_v']:.3f} V "
                          f"({figures['eye_share']:.2f}), 1010 swing {figures['swing_1010_v']:.3f} V")
                delays = ", ".join(f"{stage} {max(rows[0][f'{stage}_rise_ps'], rows[0][f'{stage}_fall_ps']):.1f}"
                                   for stage in stages)
                print(f"slower edge (ps): {delays}")
                for label, values, level in (("eye_rate_gbps", [row["eye_share"] for row in rows], EYE_SHARE),
                                             ("swing_rate_gbps", [row["swing_1010_v"] for row in rows], SWING_V)):
                    found = rate_at(rates, values, level)
                    text = (f"below {rates[0]:g}" if found is None else
                            f"above {rates[-1]:g}" if math.isinf(found) else f"{found:.2f}")
                    print(f"{label} = {text}")


if __name__ == "__main__":
    raise SystemExit(main())
