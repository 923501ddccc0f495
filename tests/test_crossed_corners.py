import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossed_corners  # noqa: E402


def test_arguments_default_one_at_a_time(monkeypatch):
    monkeypatch.delenv("CORNERS_JOBS", raising=False)
    args = crossed_corners.arguments([])
    assert args.jobs == 1
    assert args.corners == list(crossed_corners.CORNERS)


def test_arguments_jobs(monkeypatch):
    monkeypatch.setenv("CORNERS_JOBS", "2")
    assert crossed_corners.arguments([]).jobs == 2
    assert crossed_corners.arguments(["--jobs", "3", "ff_hot_low_supply"]).jobs == 3
    assert crossed_corners.arguments(["ff_hot_low_supply"]).corners == ["ff_hot_low_supply"]


@pytest.mark.parametrize("argv", [["tt"], ["--jobs", "0"]])
def test_arguments_refused(argv):
    with pytest.raises(SystemExit) as stop:
        crossed_corners.arguments(argv)
    assert stop.value.code != 0


def test_block_deck_leaves_corner_lines_out():
    text = crossed_corners.block_deck("vddl_ok")
    assert ".include $ROOT/circuits/vddl_ok.spice" in text
    assert not any(line.lstrip().lower().startswith((".temp", ".lib", ".param vdd")) for line in text.splitlines())


def test_configuration_lists_every_corner_and_block():
    text = crossed_corners.configuration()
    for name in crossed_corners.CORNERS:
        assert f'name = "{name}"' in text
    for name in crossed_corners.BLOCK_BENCHES:
        assert f'deck = "build/corners/{name}.sp"' in text


def test_runs_side_by_side_stay_within_jobs(monkeypatch, tmp_path):
    monkeypatch.setattr(crossed_corners, "FOLDER", tmp_path)
    monkeypatch.setattr(crossed_corners, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(crossed_corners, "ROOT", tmp_path)
    running, most, outs = [0], [0], []
    lock = threading.Lock()

    def run(command, **_):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            outs.append(command[command.index("--out") + 1])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(crossed_corners.subprocess, "run", run)
    monkeypatch.setattr(crossed_corners, "block_deck", lambda name: "")
    crossed_corners.main(["--jobs", "2"])
    benches = len(crossed_corners.MACRO_BENCHES) + len(crossed_corners.BLOCK_BENCHES)
    assert len(outs) == benches * len(crossed_corners.CORNERS)
    assert len(set(outs)) == len(outs)
    assert most[0] == 2
