import os
import subprocess
import sys
from pathlib import Path

import pytest

from nyacs import historyrun, ngspice, threshold, thresholdrun, trimrun

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = {"thresholdrun": "threshold", "historyrun": "history", "trimrun": "patterns_trim"}


def run_bench(module, tmp_path, log, table=None):
    """The command bench run through signoff's environment, with ngspice replaced by a script that
    prints log and writes table wherever the deck asks for wrdata."""
    environment = dict(os.environ, PATH=f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=os.devnull, SIGNOFF_NETLIST=os.devnull,
                       FAKE_LOG=str(CASES / log), FAKE_TABLE=str(CASES / table) if table else "")
    return subprocess.run([sys.executable, "-m", f"nyacs.{module}"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


# WHOLE BENCHES ON A FAKE SIMULATOR

@pytest.mark.parametrize("module", ["thresholdrun", "historyrun"])
def test_nan_figure_ends_the_slice_benches(module, tmp_path):
    done = run_bench(module, tmp_path, "ngspice/nan_figure.log")
    assert done.returncode != 0
    assert done.stderr.startswith(f"{BENCHES[module]}: ")
    assert "'vddl_level = nan' is not a finite number" in done.stderr
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("module", ["thresholdrun", "historyrun"])
def test_undecided_q_ends_the_slice_benches(module, tmp_path):
    done = run_bench(module, tmp_path, "ngspice/good_figures.log", "threshold/slice_mid_q.txt")
    assert done.returncode != 0
    assert done.stderr.startswith(f"{BENCHES[module]}: ")
    assert "Q5 is 0.600 V, at neither rail of 1.2 V" in done.stderr


def test_missing_len_ends_the_threshold_bench(tmp_path):
    done = run_bench("thresholdrun", tmp_path, "ngspice/good_figures.log", "threshold/missing_len.txt")
    assert done.returncode != 0
    assert done.stderr.startswith("threshold: ")
    assert "no vector v(len)" in done.stderr


@pytest.mark.parametrize("log, shown", [("ngspice/trim_mid_q.log", "Q3 of trim read bit 3 is 0.600 V, at neither rail"),
                                        ("ngspice/trim_nan_q.log", "'q3 = nan' is not a finite number")])
def test_undecided_or_nan_q_ends_the_trim_bench(log, shown, tmp_path):
    done = run_bench("trimrun", tmp_path, log)
    assert done.returncode != 0
    assert done.stderr.startswith("patterns_trim: ")
    assert shown in done.stderr


# EVERY FAILURE OF MAIN

FAILURES = [
    ngspice.SimulationError("stalled"),
    threshold.WaveformError("garbled"),
    threshold.PolarityError("swapped"),
    threshold.SearchError("no bracket"),
    ValueError("no thresholds"),
    FileNotFoundError("no ngspice"),
]


@pytest.mark.parametrize("module", [thresholdrun, historyrun, trimrun])
@pytest.mark.parametrize("failure", FAILURES, ids=lambda failure: type(failure).__name__)
def test_bench_exits_with_its_name_and_the_failure(module, failure, monkeypatch):
    def main():
        raise failure

    monkeypatch.setattr(module, "main", main)
    with pytest.raises(SystemExit) as ended:
        module.cli()
    label = BENCHES[module.__name__.split(".")[-1]]
    assert ended.value.code == f"{label}: {failure}"
