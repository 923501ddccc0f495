import subprocess

import pytest

from nyacs import ngspice

STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.02181e-06, timestep = 3.75e-22: trouble with node "a0"'


def fake_ngspice(monkeypatch, log, code=0):
    def run(command, cwd, stdout, stderr, stdin):
        stdout.write(log)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(ngspice.subprocess, "run", run)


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
