import json
from pathlib import Path

import pytest

from nyacs import cycle, deck
from nyacs.cycle import Access

CASES = json.loads((Path(__file__).resolve().parent / "cases" / "trim_and_rows.json").read_text())
ROWS = [cycle.row_word(0)] * 16


def slice_lines(codes=CASES["codes"], row=0):
    waves = cycle.stimulus([Access("threshold", 0, check=False)], [8] * 8)
    return deck.sense_slice(waves, ROWS, codes, "0.9", row)


def trim_sources(lines):
    """Level of each active-low trim bit source by (column, bit)."""
    levels = {}
    for line in lines:
        if line.startswith("Vtrimb_"):
            name, _, _, _, level = line.split()
            column, bit = (int(word) for word in name.split("_")[1:])
            levels[column, bit] = level
    return levels


def block_nodes(lines):
    line = next(line for line in lines if line.startswith("Xcols "))
    return dict(zip(deck.SLICE_PORTS, line.split()[1:]))


# TRIM CODES

def test_slice_writes_every_code_bit_lowest_first():
    levels = trim_sources(slice_lines())
    assert len(levels) == 32
    for column, code in enumerate(CASES["codes"]):
        for bit in range(4):
            assert levels[column, bit] == ("0" if (code >> bit) & 1 else "{vdd}"), f"column {column} bit {bit}"


def test_stimulus_writes_every_code_bit_lowest_first():
    waves = cycle.stimulus([Access("read", 0)], CASES["codes"])
    for column, code in enumerate(CASES["codes"]):
        for bit in range(4):
            assert waves.points[f"T{column}_{bit}"] == [(0.0, (code >> bit) & 1)]


@pytest.mark.parametrize("codes", CASES["bad_codes"])
def test_code_outside_the_trim_fails_in_the_slice(codes):
    with pytest.raises(ValueError, match="trim codes must be 8 values 0..15"):
        slice_lines(codes)


@pytest.mark.parametrize("codes", CASES["bad_codes"])
def test_code_outside_the_trim_fails_in_the_stimulus(codes):
    with pytest.raises(ValueError, match="trim codes must be 8 values 0..15"):
        cycle.stimulus([Access("read", 0)], codes)


# ROWS

@pytest.mark.parametrize("row", CASES["rows"])
def test_slice_drives_only_its_row(row):
    nodes = block_nodes(slice_lines(row=row))
    driven = {port: node for port, node in nodes.items() if port[:2] in ("WL", "PL") and node != "0"}
    assert driven == {f"WL{row}": f"wl{row}", f"PL{row}": f"pl{row}"}
    assert sum(port[:2] in ("WL", "PL") for port in nodes) == 32


@pytest.mark.parametrize("row", CASES["bad_rows"])
def test_row_outside_the_array_fails_in_the_slice(row):
    with pytest.raises(ValueError, match="outside 0..15"):
        slice_lines(row=row)


@pytest.mark.parametrize("row", CASES["bad_rows"])
def test_row_outside_the_array_fails_in_the_stimulus(row):
    with pytest.raises(ValueError, match="outside 0..15"):
        Access("read", row)
