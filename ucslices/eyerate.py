"""python -m ucslices.eyerate: the PRBS7 source of the lane bench, and the rate at which its eye closes.

signoff runs `rate` after each run of benches/slice_1.sp, in the project's root,
with the run's folder in SIGNOFF_DIR.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from .char import eye
from .char.measure import printed
from .errors import UcslicesError

# waveforms that the bench writes, one a rate in Mb/s
WAVE = re.compile(r"eye_([1-9][0-9]*)")

# printed by the bench once its rate loop has finished
RUNS = "eye_runs"


def source():
    """Text of benches/prbs7.inc: the PWL source of eye.pattern(), in terms of the deck's vdd, vsw, ui
    and tedge, and its length in bits as the control part's vector prbs_bits."""
    return "\n".join([
        "* PRBS7 source of benches/slice_1.sp, written by python -m ucslices.eyerate source from ucslices/char/eye.py",
        "Vprbs PRBS 0 PWL(",
        eye.pwl(eye.pattern()),
        "+ )",
        f".csparam prbs_bits = {eye.BITS}",
        "",
    ])


def waves(folder):
    """{rate in Mb/s: path} of the eye_RATE files in a run's folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise UcslicesError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = WAVE.fullmatch(path.name)
        if match:
            found[int(match[1])] = path
    return found


def rate(text, folder, full_name):
    """(rate in Gb/s, {rate in Mb/s: opening in V}) of the eyes that a run wrote.

    full_name is the printed settled differential swing, the sum of the single-ended
    swings, and the rate is where the opening falls through eye.OPEN of it.
    """
    values = printed(text, [full_name, RUNS])
    files = waves(folder)
    runs = values[RUNS]
    if runs < 1 or runs != int(runs):
        raise UcslicesError(f"{RUNS} = {runs:g} is no count of runs")
    if len(files) != runs:
        raise UcslicesError(f"the bench ran {runs:g} rates but {folder} holds {len(files)} eye_RATE files")

    bits = eye.pattern()
    rates = sorted(files)
    openings = {}
    for mbps in rates:
        times, signal = eye.read_wave(files[mbps])
        openings[mbps] = eye.opening(times, signal, bits, 1e-6 / mbps)
    found = eye.crossing(rates, [openings[mbps] for mbps in rates], values[full_name])
    return found / 1000, openings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucslices.eyerate")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("source", help="write the PRBS7 source include")
    write.add_argument("out", help="file to write, such as benches/prbs7.inc")
    judge = commands.add_parser("rate", help="print the rate at which the eye closes to half the settled swing")
    judge.add_argument("name", help="the figure to print")
    judge.add_argument("full", help="printed figure of the settled differential swing")
    judge.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if args.command == "source":
            Path(args.out).write_text(source())
            return 0
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise UcslicesError("no --folder given and SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise UcslicesError(f"{log}: cannot read ({error.strerror})") from None
        found, openings = rate(text, folder, args.full)
        for mbps, opening in openings.items():
            print(f"eye_{mbps}_v = {opening:.6g}")
        print(f"{args.name} = {found:.6g}")
    except UcslicesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
