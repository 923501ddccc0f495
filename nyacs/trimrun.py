"""Trimmed pattern run: trim at 25 C and 3.3 V on the corner's process, then the four patterns in four parts."""

import os
from pathlib import Path

from . import cycle, deck, ngspice, patternrun, threshold
from .cycle import Access

TRIM_ROW = 15
TRIM_TEMP, TRIM_VDD, TRIM_VDDL = 25, 3.3, 1.2
SAMPLE_NS = 40  # Q holds the decision from LEN on, and the pattern runs check that it holds to the cycle's end


def trim_rows():
    rows = list(patternrun.POWER_UP_ROWS)
    rows[TRIM_ROW] = cycle.row_word(cycle.CHECKERBOARD[TRIM_ROW])
    return rows


def trim_read(folder, codes, bit):
    """One trim read from a stated checkerboard in the trim row; the bits that each column latched."""
    accesses = [Access("trim", TRIM_ROW, check=False)]
    waves = cycle.stimulus(accesses, codes)
    body = ["meas tran vddl_level find v(vddl) at=1n", "meas tran temp_c find v(temperature) at=1n",
            'echo "temp_c = $&temp_c"', 'echo "vddl_level = $&vddl_level"']
    for column in range(8):
        body.append(f"meas tran q{column} find v(q{column}) at={SAMPLE_NS}n")
        body.append(f'echo "q{column} = $&q{column}"')
    lines = deck.command_header(f"NYACS trim read, bit {bit}", TRIM_TEMP, TRIM_VDD, TRIM_VDDL)
    # On 0.3 ns the trim reads at tt and ff_hot stopped with "timestep too small" 0.9 ns after LEN.
    lines += deck.macro(waves, trim_rows()) + deck.hold_start("xnyacs.xcols.")
    lines += deck.tran(SAMPLE_NS + 2, 1, most_step_ns=deck.FINE_STEP_NS)
    lines += ["", ".control", "save v(vddl) v(temperature) " + " ".join(f"v(q{c})" for c in range(8)), "run",
              *body, ".endc", ".end"]
    figures = deck.run_macro(lines, folder, f"trim_bit{bit}", [f"q{c}" for c in range(8)] + ["temp_c", "vddl_level"])
    bits = [threshold.bit_from_level(figures[f"q{c}"], figures["vddl_level"], f"Q{c} of trim read bit {bit}")
            for c in range(8)]
    return bits, figures["temp_c"]


def search(folder):
    """Successive approximation from bit 3 down: a column that reads the midpoint as 1 has its
    threshold below the midpoint, so it keeps the bit, which adds current to SENP and raises it."""
    codes = [0] * 8
    temperature = None
    for bit in (3, 2, 1, 0):
        trial = [code | (1 << bit) for code in codes]
        bits, temperature = trim_read(folder, trial, bit)
        codes = [code if read else code & ~(1 << bit) for code, read in zip(trial, bits)]
    return codes, temperature


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes, trim_temperature = search(folder)
    for column, code in enumerate(codes):
        print(f"trim_code_{column} = {code}")
    print(f"trim_temp_c = {trim_temperature:g}")
    patternrun.print_figures(patternrun.run_parts(folder, codes, "NYACS four patterns with trimmed codes"))


def cli():
    ngspice.run_bench(main, "patterns_trim")


if __name__ == "__main__":
    cli()
