import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import nets  # noqa: E402
import study  # noqa: E402
from ucslices.errors import UcslicesError  # noqa: E402

# settled single-ended swing of each net, D to Q
SETTLED = [0.33, 0.32, 0.325, 0.31, 0.305, 0.30]


def write_run(folder, rate, share, invert=None):
    """lane.txt of a run whose nets settle at SETTLED and follow the pattern at share of it."""
    ui = 1.0 / rate
    bits = study.pattern()
    stop = 2 * study.LEAD_NS + len(bits) * ui + study.LATEST_NS + 0.2
    time = np.arange(0.0, stop, ui / 20)
    columns = []
    for index, settled in enumerate(SETTLED + [0.15, 0.15]):
        delay = 0.05 * (index + 1)
        shifted = time - delay
        position = np.clip(np.floor((shifted - 2 * study.LEAD_NS) / ui).astype(int), 0, len(bits) - 1)
        level = np.where(shifted < study.LEAD_NS, -1.0, 1.0)
        level = np.where(shifted >= 2 * study.LEAD_NS, np.where(np.asarray(bits)[position] == 1, 1.0, -1.0), level)
        amplitude = np.where(shifted >= 2 * study.LEAD_NS, settled * share, settled)
        signal = amplitude * level * (-1 if invert == index else 1)
        columns += [time * 1e-9, signal]
    run = folder / f"lane_{rate:g}"
    run.mkdir(parents=True)
    np.savetxt(run / "lane.txt", np.column_stack(columns))
    return folder


def folder_of(tmp_path, shares, invert=None):
    for rate, share in shares.items():
        write_run(tmp_path, rate, share, invert)
    return tmp_path


def test_figures_of_every_net(tmp_path):
    rows = nets.table(folder_of(tmp_path, {4: 0.8, 5: 0.55, 6: 0.3}))
    assert list(rows) == nets.NETS
    for net, settled in zip(nets.NETS, SETTLED):
        rates = [row[0] for row in rows[net]]
        assert rates == [4, 5, 6]
        assert rows[net][0][1] == pytest.approx(settled, rel=1e-3)
        assert rows[net][1][2] == pytest.approx(0.55 * settled, rel=1e-3)
        assert [row[3] for row in rows[net]] == pytest.approx([0.8, 0.55, 0.3], rel=1e-3)


def test_main_prints_each_net(tmp_path, capsys):
    assert nets.main([str(folder_of(tmp_path, {4: 0.8, 5: 0.55, 6: 0.3}))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(nets.NETS)
    assert lines[3] == "G: settled 0.310 V, 1010 swing at 5 Gb/s 0.171 V, eye rate 5.20 Gb/s"


@pytest.mark.parametrize("share, low, high", [(0.501, 5.0, 5.01), (0.499, 4.99, 5.0)])
def test_eye_rate_just_either_side_of_half(tmp_path, capsys, share, low, high):
    assert nets.main([str(folder_of(tmp_path, {4: 0.8, 5: share, 6: 0.3}))]) == 0
    rate = float(capsys.readouterr().out.splitlines()[3].split("eye rate ")[1].split()[0])
    assert low <= rate <= high


def test_runs_in_rate_order(tmp_path):
    folder_of(tmp_path, {6: 0.3, 4: 0.8, 5: 0.55})
    assert list(nets.runs(tmp_path)) == [4, 5, 6]


def test_inverted_net_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no measurement"):
        nets.table(folder_of(tmp_path, {5: 0.55}, invert=2))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(UcslicesError, match="no such folder"):
        nets.runs(tmp_path / "absent")


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "nodes").mkdir()
    with pytest.raises(UcslicesError, match="no lane_RATE run"):
        nets.runs(tmp_path)


def test_garbled_run_fails(tmp_path):
    folder = folder_of(tmp_path, {4: 0.8, 5: 0.55})
    (folder / "lane_5" / "lane.txt").write_text("0 1 0 2\n" * 20)
    with pytest.raises(UcslicesError, match="expected 8 waveforms"):
        nets.table(folder)
    (folder / "lane_5" / "lane.txt").unlink()
    with pytest.raises(UcslicesError, match="cannot read"):
        nets.table(folder)


def test_missing_swing_rate_fails(tmp_path, capsys):
    assert nets.main([str(folder_of(tmp_path, {4: 0.8, 6: 0.3}))]) == 1
    assert "no run at 5 Gb/s" in capsys.readouterr().err
