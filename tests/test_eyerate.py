from pathlib import Path

import pytest

from ucslices import eyerate
from ucslices.char import eye
from ucslices.errors import UcslicesError

ROOT = Path(__file__).resolve().parents[1]

FULL = 0.6
LOG = "settled_diff_v = 0.6\n"


def write_eye(folder, rate, opening):
    """A clean eye of the given opening at rate (Mb/s), 0.2 ns behind the pattern."""
    bits, ui, high = eye.pattern(), 1e-6 / rate, opening / 2
    lines = [" time            dout           ", f" {0.0:.8e} {high if bits[0] else -high:.8e} "]
    for index, bit in enumerate(bits):
        for step in range(1, 11):
            lines.append(f" {index * ui + 0.2e-9 + step * ui / 10:.8e} {high if bit else -high:.8e} ")
    (folder / f"eye_{rate}").write_text("\n".join(lines) + "\n")


def run_folder(folder, openings, runs=None):
    for rate, opening in openings:
        write_eye(folder, rate, opening)
    (folder / "run.log").write_text(LOG + f"eye_runs = {len(openings) if runs is None else runs}\n")
    return folder


def rate_of(folder):
    return eyerate.rate((folder / "run.log").read_text(), folder, "settled_diff_v")


# source

def test_source_is_the_committed_include():
    assert (ROOT / "benches" / "prbs7.inc").read_text() == eyerate.source()


def test_source_says_it_is_written():
    lines = eyerate.source().splitlines()
    assert lines[0].startswith("* ") and "written by python -m ucslices.eyerate source" in lines[0]
    assert lines[1] == "Vprbs PRBS 0 PWL("
    assert lines[-1] == f".csparam prbs_bits = {eye.BITS}"


def test_source_has_one_line_per_edge():
    bits = eye.pattern()
    edges = sum(bits[index] != bits[index - 1] for index in range(1, len(bits)))
    assert len(eyerate.source().splitlines()) == 1 + 1 + 1 + edges + 1 + 1


# rate

def test_rate_between_the_listed_rates(tmp_path):
    # 0.4 V at 3000 Mb/s and 0.2 V at 4000 Mb/s pass through 0.3 V halfway
    found, openings = rate_of(run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)]))
    assert found == pytest.approx(3.5, rel=1e-6)
    assert openings == pytest.approx({2000: 0.5, 3000: 0.4, 4000: 0.2})


@pytest.mark.parametrize("opening, expected", [
    (0.3001, 3000 + 1000 * 0.0001 / 0.2001),
    (0.2999, 2000 + 1000 * 0.2 / 0.2001),
])
def test_rate_just_either_side_of_half(tmp_path, opening, expected):
    found, _ = rate_of(run_folder(tmp_path, [(2000, 0.5), (3000, opening), (4000, 0.1)]))
    assert found == pytest.approx(expected / 1000, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_rate_takes_the_first_closed_eye_whatever_the_order(tmp_path, order):
    openings = [(2000, 0.5), (3000, 0.2), (4000, 0.45), (5000, 0.1)]
    found, _ = rate_of(run_folder(tmp_path, openings[::order]))
    assert found == pytest.approx((2000 + 1000 * 0.2 / 0.3) / 1000, rel=1e-6)


def test_eye_open_at_every_rate_fails(tmp_path):
    with pytest.raises(UcslicesError, match="must go higher"):
        rate_of(run_folder(tmp_path, [(2000, 0.5), (3000, 0.4)]))


def test_eye_closed_at_the_first_rate_fails(tmp_path):
    with pytest.raises(UcslicesError, match="already at 2000"):
        rate_of(run_folder(tmp_path, [(2000, 0.29), (3000, 0.1)]))


def test_missing_wave_fails(tmp_path):
    folder = run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)])
    (folder / "eye_3000").unlink()
    with pytest.raises(UcslicesError, match="ran 3 rates but .* holds 2"):
        rate_of(folder)


def test_stray_wave_fails(tmp_path):
    folder = run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)], runs=2)
    with pytest.raises(UcslicesError, match="ran 2 rates but .* holds 3"):
        rate_of(folder)


@pytest.mark.parametrize("text, match", [
    ("time dout\n1e-9 0.1\n1e-9 0.2\n", "does not increase"),
    ("time dout\n0 0.1\n1e-9 nan\n", "not a number"),
    ("t v\n0 0.1\n1e-9 0.2\n", "header"),
    ("", "header"),
])
def test_garbled_wave_fails(tmp_path, text, match):
    folder = run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)])
    (folder / "eye_3000").write_text(text)
    with pytest.raises(UcslicesError, match=match):
        rate_of(folder)


@pytest.mark.parametrize("log, match", [
    ("eye_runs = 3\n", "settled_diff_v is missing"),
    ("settled_diff_v = 0.6\n", "eye_runs is missing"),
    ("settled_diff_v = failed\neye_runs = 3\n", "settled_diff_v"),
    ("settled_diff_v = 0.6\neye_runs = nan\n", "eye_runs"),
    ("settled_diff_v = 0.6\neye_runs = 2.5\n", "no count"),
    ("settled_diff_v = 0.6\neye_runs = 0\n", "no count"),
    ("settled_diff_v = -0.6\neye_runs = 3\n", "no measurement"),
    ("settled_diff_v = 0.6\nsettled_diff_v = 0.5\neye_runs = 3\n", "printed 2 times"),
])
def test_missing_or_garbled_log_fails(tmp_path, log, match):
    folder = run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)])
    with pytest.raises(UcslicesError, match=match):
        eyerate.rate(log, folder, "settled_diff_v")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no such folder"):
        eyerate.rate(LOG + "eye_runs = 1\n", tmp_path / "absent", "settled_diff_v")


# command line

def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, [(2000, 0.5), (3000, 0.4), (4000, 0.2)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eyerate.main(["rate", "rate_gbps", "settled_diff_v"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rate_gbps = 3.5"
    assert lines[:3] == ["eye_2000_v = 0.5", "eye_3000_v = 0.4", "eye_4000_v = 0.2"]


def test_main_without_log_fails(tmp_path, capsys):
    assert eyerate.main(["rate", "rate_gbps", "settled_diff_v", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert eyerate.main(["rate", "rate_gbps", "settled_diff_v"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_writes_the_source(tmp_path):
    assert eyerate.main(["source", str(tmp_path / "prbs7.inc")]) == 0
    assert (tmp_path / "prbs7.inc").read_text() == eyerate.source()
