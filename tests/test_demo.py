import math
import os
from pathlib import Path

import pytest

from nyacs import demo, ngspice
from nyacs.demo import byte_from_levels

VDDL = 1.2


def levels(byte, high=VDDL, low=0.0):
    return [high if (byte >> column) & 1 else low for column in range(8)]


def test_bit_order():
    # 0xA5 and 0x5A hold the same bits in the opposite order, so a swapped order fails one of them
    assert byte_from_levels(levels(0xA5), VDDL) == 0xA5
    assert byte_from_levels(levels(0x5A), VDDL) == 0x5A
    assert byte_from_levels(levels(0x01), VDDL) == 0x01


def test_levels_near_the_rails_count():
    assert byte_from_levels(levels(0x3C, high=1.0, low=0.2), VDDL) == 0x3C


def test_undecided_level_fails():
    undecided = levels(0xFF)
    undecided[4] = VDDL / 2
    with pytest.raises(ValueError, match="Q4"):
        byte_from_levels(undecided, VDDL)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_garbled_level_fails(bad):
    garbled = levels(0x00)
    garbled[2] = bad
    with pytest.raises(ValueError, match="Q2"):
        byte_from_levels(garbled, VDDL)


def test_missing_level_fails():
    with pytest.raises(ValueError, match="eight"):
        byte_from_levels(levels(0x0F)[:7], VDDL)


# ONE LINE A CYCLE

CASES = Path(__file__).resolve().parent / "cases" / "demo"
RIGHT = ["write row  3: 0xA5", "write row  9: 0x3C", "read  row  3: 0xA5", "read  row  9: 0x3C"]


def run_demo(monkeypatch, tmp_path, case):
    """demo.main on a log of ngspice's output; the lines printed, and how many had been printed as
    each output line was handed over."""
    printed, seen = [], []

    class Process:
        def __init__(self, command, **options):
            self.stdout = self.lines()

        def lines(self):
            for line in (CASES / f"{case}.log").read_text().splitlines(keepends=True):
                seen.append((line.strip(), len(printed)))
                yield line

        def kill(self):
            pass

        def wait(self):
            return 0

    def setup(folder, root):
        folder.mkdir(parents=True)
        monkeypatch.setenv("SIGNOFF_HEADER", os.devnull)
        monkeypatch.setenv("SIGNOFF_NETLIST", os.devnull)

    monkeypatch.setattr(ngspice.subprocess, "Popen", Process)
    monkeypatch.setattr(demo, "setup", setup)
    monkeypatch.setattr(demo.deck, "ROOT", tmp_path)
    monkeypatch.setattr(demo, "print", lambda text, flush=False: printed.append(text), raising=False)
    try:
        demo.main()
        code = 0
    except SystemExit as ended:
        code = ended.code
    return printed, seen, code


def test_a_line_is_printed_as_each_cycle_ends(monkeypatch, tmp_path):
    printed, seen, code = run_demo(monkeypatch, tmp_path, "right")
    assert code == 0
    assert printed == RIGHT
    ends = [index for index, (line, _) in enumerate(seen) if line.startswith("cycle_done")]
    assert len(ends) == 4 and ends[-1] < len(seen) - 1
    for cycle, end in enumerate(ends):
        assert seen[end][1] == cycle
        assert seen[end + 1][1] == cycle + 1  # printed before ngspice's next line is read


def test_deck_stops_at_every_cycle_end(monkeypatch, tmp_path):
    run_demo(monkeypatch, tmp_path, "right")
    deck = (tmp_path / "build/demo/demo.sp").read_text().splitlines()
    assert [line for line in deck if line.startswith("stop when")] == [
        "stop when time > 99.5n", "stop when time > 199n", "stop when time > 298.5n"]
    assert deck.count("run") == 1 and deck.count("resume") == 3
    assert [line for line in deck if "cycle_done" in line] == [f'echo "cycle_done = {index}"' for index in range(4)]


def test_wrong_and_undecided_bytes_fail(monkeypatch, tmp_path):
    printed, _, code = run_demo(monkeypatch, tmp_path, "wrong")
    assert printed[:2] == RIGHT[:2]
    assert printed[2].startswith("read  row  3: Q3 is 0.600 V, at neither rail") and printed[2].endswith("WRONG")
    assert printed[3] == "read  row  9: 0x2C  WRONG"
    assert code == "demo: 2 of 2 bytes read wrong"


def test_missing_cycle_fails(monkeypatch, tmp_path):
    printed, _, code = run_demo(monkeypatch, tmp_path, "short")
    assert printed == RIGHT[:3]
    assert code == "demo: 3 of 4 cycles reported"
