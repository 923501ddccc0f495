import io
from pathlib import Path

import pytest

from nyacs import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
EXPECT = ["vdda_level", "vddl_level", "temp_c"]
STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.02181e-06, timestep = 3.75e-22: trouble with node "a0"'


def fake_ngspice(monkeypatch, log, code=0):
    started = []

    class Process:
        def __init__(self, command, **options):
            self.stdout = io.StringIO(log)
            self.killed = False
            started.append(self)

        def kill(self):
            self.killed = True

        def wait(self):
            return code

    monkeypatch.setattr(ngspice.subprocess, "Popen", Process)
    return started


def test_stall_is_named_before_the_measures_that_it_voids(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, f"{STALL}\nError: measure  q20_0  find(AT) : out of interval\nerrors = 0\n")
    with pytest.raises(ngspice.SimulationError, match="Timestep too small.*out of interval"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"])


def test_stall_alone_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, f"{STALL}\nerrors = 0\n")
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"])


def test_figures_are_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "errors = 0\nbits_read = 256\n")
    assert ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"]) == {"errors": 0.0, "bits_read": 256.0}


def test_missing_or_garbled_figure_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "bits_read = 256\n")
    with pytest.raises(ngspice.SimulationError, match="no figure errors"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"])
    fake_ngspice(monkeypatch, "errors = nan(x)\n")
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"])


def test_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "errors = 0\n", code=1)
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"])


# NOT A NUMBER OR INFINITE

def test_finite_figures_are_read(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "good_figures.log").read_text())
    assert ngspice.run(["title", ".end"], tmp_path, "deck", EXPECT) == {"vdda_level": 3.3, "vddl_level": 1.2,
                                                                         "temp_c": 27.0}


@pytest.mark.parametrize("case, line", [
    ("nan_figure", "vddl_level = nan"),
    ("signed_nan_figure", "vddl_level = -nan"),
    ("inf_figure", "vdda_level = inf"),
    ("minus_inf_figure", "temp_c = -inf"),
])
def test_nan_or_inf_figure_fails(monkeypatch, tmp_path, case, line):
    fake_ngspice(monkeypatch, (CASES / f"{case}.log").read_text())
    with pytest.raises(ngspice.SimulationError, match=f"{line!r} is not a finite number"):
        ngspice.run(["title", ".end"], tmp_path, "deck", EXPECT)


def test_nan_figure_fails_when_not_expected(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "nan_figure.log").read_text())
    with pytest.raises(ngspice.SimulationError, match="not a finite number"):
        ngspice.run(["title", ".end"], tmp_path, "deck", ["vdda_level"])


# OUTPUT AS IT COMES

def test_lines_are_passed_on_in_order(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "good_figures.log").read_text())
    seen = []
    ngspice.run(["title", ".end"], tmp_path, "deck", EXPECT, on_line=seen.append)
    assert seen == ["vdda_level = 3.3", "vddl_level = 1.2", "temp_c = 27"]
    assert (tmp_path / "deck.log").read_text() == (CASES / "good_figures.log").read_text()


def test_failure_while_reading_stops_ngspice(monkeypatch, tmp_path):
    started = fake_ngspice(monkeypatch, (CASES / "good_figures.log").read_text())

    def refuse(line):
        raise ValueError(line)

    with pytest.raises(ValueError, match="vdda_level"):
        ngspice.run(["title", ".end"], tmp_path, "deck", EXPECT, on_line=refuse)
    assert started[0].killed


def test_started_process_is_handed_on_and_a_failed_run_keeps_its_log(monkeypatch, tmp_path):
    started = fake_ngspice(monkeypatch, f"{STALL}\nerrors = 0\n")
    seen = []
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run(["title", ".end"], tmp_path, "deck", ["errors"], on_start=seen.append)
    assert seen == started and len(seen) == 1
    assert failure.value.stalled and STALL in failure.value.log


@pytest.mark.parametrize("failure", [ngspice.SimulationError("stalled"), ValueError("Q at neither rail"), OSError("no table")])
def test_bench_failure_exits_with_the_bench_name(failure):
    def main():
        raise failure
    with pytest.raises(SystemExit) as done:
        ngspice.run_bench(main, "history")
    assert str(done.value) == f"history: {failure}"


def test_bench_that_runs_through_does_not_exit():
    ngspice.run_bench(lambda: None, "history")
