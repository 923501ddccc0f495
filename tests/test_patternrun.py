import pytest

from nyacs import cycle, deck, ngspice, patternrun

STALL = 'doAnalyses: TRAN:  Timestep too small; time = 2.02181e-06, timestep = 3.75e-22: trouble with node "a0"'
NO_OPERATING_POINT = "Error: Transient op failed, timestep too small"


# START ARRAYS

def test_first_part_starts_from_the_power_up_array():
    assert patternrun.start_rows(0) == [cycle.row_word(0)] * 16


def test_each_later_part_starts_from_the_pattern_before():
    # The checkerboard and its inverse differ in every row, so a part started from its own
    # pattern, or from the one after, fails here.
    assert patternrun.start_rows(1) == [cycle.row_word(byte) for byte in cycle.PATTERNS["checkerboard"]]
    assert patternrun.start_rows(2) == [cycle.row_word(byte) for byte in cycle.PATTERNS["inverse"]]
    assert patternrun.start_rows(3) == [cycle.row_word(0xFF)] * 16


@pytest.mark.parametrize("part", [-1, 4])
def test_part_outside_the_four_fails(part):
    with pytest.raises(ValueError, match="part"):
        patternrun.start_rows(part)


def test_part_writes_then_reads_its_pattern_from_its_start_array(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = patternrun.part_lines(2, [8] * 8, "title")
    macro = next(line for line in lines if line.startswith("Xnyacs "))
    assert "row0=426 row1=341" in macro  # the inverse of the checkerboard, with RBL at 1 and RBLB at 0
    checks = [line for line in lines if line.startswith("let errors = errors")]
    assert len(checks) == 128  # 16 reads of 8 bits
    assert any(".tran" in line and f"{32 * cycle.PERIOD_NS:g}n" in line for line in lines)


# SUMS OVER THE PARTS

def fake_parts(monkeypatch, figures):
    def run_part(folder, part, codes, title, on_start=None):
        if isinstance(figures[part], Exception):
            raise figures[part]
        return dict(figures[part])
    monkeypatch.setattr(patternrun, "run_part", run_part)


def part(errors=0, bits=128, clock=10.05, again=0):
    return {"errors": errors, "bits_read": bits, "clock_mhz": clock, "run_temp_c": 25, "run_again": again}


def test_errors_and_bits_add_up_and_the_slowest_clock_counts(monkeypatch, tmp_path):
    fake_parts(monkeypatch, [part(0, clock=10.05), part(2, clock=9.9), part(1, 120, clock=10.1), part(0, again=1)])
    figures = patternrun.run_parts(tmp_path, [8] * 8, "title")
    assert figures["errors"] == 3
    assert figures["bits_read"] == 504
    assert figures["clock_mhz"] == 9.9
    assert figures["parts_run_again"] == 1
    fake_parts(monkeypatch, [part(clock=9.9), part(clock=10.05), part(clock=10.1), part(clock=10.2)])
    assert patternrun.run_parts(tmp_path, [8] * 8, "title")["clock_mhz"] == 9.9


def test_a_failed_part_fails_the_run(monkeypatch, tmp_path):
    fake_parts(monkeypatch, [part(), ngspice.SimulationError("part stalled"), part(), part()])
    with pytest.raises(ngspice.SimulationError, match="part 1: part stalled"):
        patternrun.run_parts(tmp_path, [8] * 8, "title")


class Process:
    def __init__(self, running=True):
        self.running = running
        self.killed = False

    def poll(self):
        return None if self.running else 0

    def kill(self):
        self.killed = True
        self.running = False


def test_a_failed_part_stops_the_others_and_any_started_later():
    running = patternrun.Parts()
    first, done = Process(), Process(running=False)
    running.started(first)
    running.started(done)
    running.fail(2)
    later = Process()
    running.started(later)
    running.fail(0)  # a part stopped by the first failure does not become the cause
    assert first.killed and later.killed and not done.killed
    assert running.failed == 2


# SECOND RUNS OF A MACRO DECK

DECK = ["title", ".option klu", ".tran 2n 100n 0 0.3n", ".end"]


def fake_ngspice(monkeypatch, outcomes):
    decks = []

    def run(lines, folder, name, expect=(), on_start=None):
        decks.append((name, list(lines)))
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome)
    monkeypatch.setattr(deck.ngspice, "run", run)
    return decks


def test_operating_point_failure_runs_again_on_sparse(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [ngspice.SimulationError("x", NO_OPERATING_POINT), {"errors": 0}])
    figures = deck.run_macro(DECK, tmp_path, "run", ["errors"])
    assert figures == {"errors": 0, "run_again": 1}
    assert ".option klu" in decks[0][1] and ".option klu" not in decks[1][1]
    assert decks[1][0] == "run_again" and "Sparse" in decks[1][1][1]


def test_a_stall_or_a_second_failure_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [ngspice.SimulationError("stalled", STALL)])
    with pytest.raises(ngspice.SimulationError, match="stalled"):
        deck.run_macro(DECK, tmp_path, "run", ["errors"])
    assert len(decks) == 1
    fake_ngspice(monkeypatch, [ngspice.SimulationError("x", NO_OPERATING_POINT),
                               ngspice.SimulationError("again", NO_OPERATING_POINT)])
    with pytest.raises(ngspice.SimulationError, match="again"):
        deck.run_macro(DECK, tmp_path, "run", ["errors"])


def test_first_run_that_passes_is_not_run_again(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [{"errors": 0}])
    assert deck.run_macro(DECK, tmp_path, "run", ["errors"])["run_again"] == 0
    assert len(decks) == 1


def test_stall_and_operating_point_failure_are_told_apart():
    assert ngspice.SimulationError("x", STALL).stalled
    assert not ngspice.SimulationError("x", STALL).no_operating_point
    assert ngspice.SimulationError("x", NO_OPERATING_POINT).no_operating_point
    assert not ngspice.SimulationError("x", NO_OPERATING_POINT).stalled


# LEVEL SHIFTER START STATES

def test_every_pin_shifter_gets_a_start_state_from_its_pin():
    waves = cycle.stimulus([cycle.Access("read", 2, 0)], [9] + [8] * 7)
    guesses = " ".join(deck.shifter_nodeset(waves))
    # three nodes for each of the 23 pin shifters, two for each of the 32 trim shifters
    assert guesses.count("v(") == 3 * 23 + 2 * 32
    # PRE starts high, and row 2 sets A1 but not A0. T0_0 is the low bit of code 9, so it starts high.
    assert "v(xnyacs.pre_hv_rawb)={0} v(xnyacs.xls_pre.lat)={0} v(xnyacs.xls_pre.set)={vdd}" in guesses
    assert "v(xnyacs.a0_hvb)={vdd} v(xnyacs.xls_a0.lat)={vdd} v(xnyacs.xls_a0.set)={0}" in guesses
    assert "v(xnyacs.a1_hvb)={0} v(xnyacs.xls_a1.lat)={0} v(xnyacs.xls_a1.set)={vdd}" in guesses
    assert "v(xnyacs.tb0_0)={0} v(xnyacs.xts_t0_0.set)={vdd}" in guesses
    assert "v(xnyacs.tb0_1)={vdd} v(xnyacs.xts_t0_1.set)={0}" in guesses


def test_power_up_deck_has_no_start_states():
    waves = cycle.stimulus([None])
    lines = deck.macro(waves, [256] * 16, supplies=("pwl(0 0 20n {vdd})", "dc {vddl}"))
    assert not any(line.startswith(".nodeset") for line in lines)


# PATTERN CHECKS

def test_a_bit_is_right_only_at_its_own_rail():
    lines = deck.sample_checks([cycle.Access("read", 0, 0x01)])
    assert "let low_band = vddl_level * 0.25" in lines and "let high_band = vddl_level * 0.75" in lines
    # Column 0 expects a 1 and column 1 a 0, so swapped senses fail one of them.
    assert "let errors = errors + (q0_0 lt high_band)" in lines
    assert "let errors = errors + (q0_1 gt low_band)" in lines
    assert not any("meas" in line and "q1_" in line for line in lines)


def test_every_hold_latch_starts_at_q_zero():
    lines = " ".join(deck.hold_start("xcols."))
    for column in range(8):
        assert f"v(xcols.xlatch{column}.hn)={{vddl}}" in lines
        assert f"v(xcols.xlatch{column}.hp)=0" in lines
    assert lines.count("v(") == 16
