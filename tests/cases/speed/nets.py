"""Settled swing, 1010 swing and eye of every lane net, from the waveforms of finished lane runs of study.py."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import study
from ucslices.errors import UcslicesError

# the differential columns of lane.txt, in order, then Q and QN single ended
NETS = ["D", "E", "F", "G", "H", "Q"]
FOLDER = re.compile(r"lane_(\d+(?:\.\d+)?)")


def figures(time, signal, bits, rate):
    """(settled, 1010 swing, eye share) of one differential net, the swings single ended.

    A single-ended swing is taken as half the differential one, which is exact
    for a net whose two sides move alike.
    """
    ui = 1.0 / rate
    full = np.interp(2 * study.LEAD_NS * 0.99, time, signal) - np.interp(study.LEAD_NS * 0.98, time, signal)
    if full <= 0:
        raise UcslicesError(f"the net's settled swing came out as {full:g} V, which is no measurement")
    toggles_end = 2 * study.LEAD_NS + study.TOGGLES * ui
    window = (time > toggles_end - study.TOGGLES // 2 * ui) & (time < toggles_end)
    opening, _ = study.eye(time, signal, bits[study.TOGGLES + 127:], toggles_end + 127 * ui, ui, study.LATEST_NS)
    return float(full / 2), float(np.ptp(signal[window]) / 2), float(opening / full)


def runs(folder):
    """{rate in Gb/s: lane.txt} of the lane runs in a point's corner folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise UcslicesError(f"{folder}: no such folder")
    found = {float(match[1]): path / "lane.txt" for path in folder.iterdir() if (match := FOLDER.fullmatch(path.name))}
    if not found:
        raise UcslicesError(f"{folder} holds no lane_RATE run")
    return dict(sorted(found.items()))


def table(folder):
    """{net: [(rate, settled, 1010 swing, eye share)]} over the runs of a folder."""
    bits = study.pattern()
    rows = {net: [] for net in NETS}
    for rate, path in runs(folder).items():
        time, signals = study.waves(path, len(NETS) + 2)
        for net, signal in zip(NETS, signals):
            rows[net].append((rate, *figures(time, signal, bits, rate)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nets.py", description="figures of every lane net of finished runs")
    parser.add_argument("folder", help="a point's corner folder, such as build/speed/drawn/v34_drive2/slow")
    parser.add_argument("--swing-at", type=float, default=5.0, help="rate of the 1010 swing column, Gb/s")
    args = parser.parse_args(argv)

    try:
        rows = table(args.folder)
        for net, found in rows.items():
            rates = [row[0] for row in found]
            if args.swing_at not in rates:
                raise UcslicesError(f"no run at {args.swing_at:g} Gb/s in {args.folder}")
            settled = found[0][1]
            swing = found[rates.index(args.swing_at)][2]
            rate = study.rate_at(rates, [row[3] for row in found], study.EYE_SHARE)
            text = (f"below {rates[0]:g}" if rate is None else
                    f"above {rates[-1]:g}" if rate == float("inf") else f"{rate:.2f}")
            print(f"{net}: settled {settled:.3f} V, 1010 swing at {args.swing_at:g} Gb/s {swing:.3f} V, "
                  f"eye rate {text} Gb/s")
    except UcslicesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
