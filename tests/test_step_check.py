import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import step_check  # noqa: E402
from step_check import StepError  # noqa: E402

LOG = """vddl_level          =  1.080000e+00
q0_0                =  1.080000e+00
q0_1                =  2.100000e-03
q1_edge0            =  1.2e-07
q1_0                =  5.0e-01
"""


def test_bits_known(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert step_check.read_bits(log) == {"q0_0": 1, "q0_1": 0, "q1_0": 0}


@pytest.mark.parametrize("text", ["", LOG.replace("vddl_level", "vdda_level"), LOG.replace("5.0e-01", "nan"),
                                  "vddl_level = 1.2\n",
                                  LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-07\n"])
def test_bits_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises((StepError, ValueError)):
        step_check.read_bits(log)


def test_bits_missing(tmp_path):
    with pytest.raises(StepError):
        step_check.read_bits(tmp_path / "run.log")


def test_differences_both_orders():
    reference = {"q0_0": 1, "q0_1": 0}
    assert step_check.differences(reference, {"q0_0": 1, "q0_1": 0}) == []
    assert step_check.differences(reference, {"q0_0": 0, "q0_1": 0}) == ["q0_0"]
    assert step_check.differences({"q0_0": 0, "q0_1": 0}, reference) == ["q0_0"]
    assert step_check.differences(reference, {"q0_0": 1}) == ["q0_1"]
    assert step_check.differences({"q0_0": 1}, reference) == ["q0_1"]


def test_bench_names():
    assert step_check.bench_name(0.3) == "access_step_300ps"
    assert step_check.bench_name(0.5) == "access_step_500ps"
