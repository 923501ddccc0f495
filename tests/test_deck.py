import json
from pathlib import Path

import pytest

from nyacs import cycle, deck
from nyacs.cycle import Access

CASES = json.loads((Path(__file__).resolve().parent / "cases" / "trim_and_rows.json").read_text())
ROWS = [cycle.row_word(0)] * 16


def slice_lines(codes=CASES["codes"], rows=(0,)):
    waves = cycle.stimulus([Access("threshold", row, check=False) for row in rows], [8] * 8)
    return deck.sense_slice(waves, ROWS, codes, "0.9")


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
    nodes = block_nodes(slice_lines(rows=[row]))
    driven = {port: node for port, node in nodes.items() if port[:2] in ("WL", "PL") and node != "0"}
    assert driven == {f"WL{row}": f"wl{row}", f"PL{row}": f"pl{row}"}
    assert sum(port[:2] in ("WL", "PL") for port in nodes) == 32


def test_slice_drives_each_row_in_its_own_cycle():
    lines = slice_lines(rows=[1, 0])
    nodes = block_nodes(lines)
    assert {port for port, node in nodes.items() if port[:2] in ("WL", "PL") and node != "0"} == {
        "WL0", "PL0", "WL1", "PL1"}
    wordlines = {line.split()[0]: line for line in lines if line.startswith(("Vdrv_wl", "Vdrv_pl"))}
    # row 1 in the first cycle only, row 0 in the second only
    assert "8n 0 8.5n {vdd} 85n {vdd} 85.5n 0)" in wordlines["Vdrv_wl1"]
    assert wordlines["Vdrv_wl0"].startswith("Vdrv_wl0 wl0_drv 0 pwl(0n 0 107.5n 0 108n {vdd}")
    assert "10n 0 10.5n {vdd} 60n {vdd} 60.5n 0)" in wordlines["Vdrv_pl1"]


def test_slice_without_an_access_fails():
    with pytest.raises(ValueError, match="no row"):
        deck.sense_slice(cycle.stimulus([None], [8] * 8), ROWS, [8] * 8, "0.9")


@pytest.mark.parametrize("row", CASES["bad_rows"])
def test_row_outside_the_array_fails_in_the_slice(row):
    with pytest.raises(ValueError, match="outside 0..15"):
        slice_lines(rows=[row])


@pytest.mark.parametrize("row", CASES["bad_rows"])
def test_row_outside_the_array_fails_in_the_stimulus(row):
    with pytest.raises(ValueError, match="outside 0..15"):
        Access("read", row)
