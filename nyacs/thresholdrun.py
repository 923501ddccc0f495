"""Column thresholds on the sense slice, before and after a trim taken at 25 C and 3.3 V."""

import os
from pathlib import Path

from . import cycle, deck, ngspice, threshold
from .cycle import Access

STOP_NS = 38.0
SAMPLE_NS = 37.0  # the hold latch has Q by now, 6 ns after LEN
SPAN_V = 0.012  # first bracket each side of the expected flip
RESOLUTION_V = 0.004  # one trim LSB, so the trimmed flip is known to 2 mV
UNTRIMMED_RESOLUTION_V = 0.016  # the untrimmed flip is printed only, to 8 mV
WIDEST_V = 0.5
MOST_READS = 30  # a search
TRIM_TEMP, TRIM_VDD, TRIM_VDDL = 25, 3.3, 1.2
ROWS = [cycle.row_word(cycle.CHECKERBOARD[0])] + [cycle.row_word(0)] * 15
SAVE = ["v(len)", "v(xcols.rbl)"] + [f"v(xcols.bl{c})" for c in range(8)] + [f"v(q{c})" for c in range(8)]


TIGHTER = (
    ".option method=gear maxord=2 reltol=1e-4 num_threads=1 rshunt=1e12",
    ".option method=trap reltol=1e-4 num_threads=1 rshunt=1e12",
)
RELEASE_NS = cycle.FORCE[1] - 0.1  # just before OVEXT lets go of the data lines


class Slice:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.reads = 0
        self.retries = 0
        self.forcing_error = 0.0  # worst |data bitline - VOVR| at the release
        self.reference_at_release = []  # RBL at the release, read by read
        self.crossed = 0  # columns whose flip was taken in the middle of a narrow crossing

    def read(self, kind, codes, vovr=0.0, conditions=None, before=None, before_levels=None, start_levels=None):
        """One read of the slice, after the accesses in before (one a cycle, forced from before_levels);
        the decisions of the last."""
        self.reads += 1
        name = f"read{self.reads:03d}"
        accesses = list(before or []) + [Access(kind, 0, check=False)]
        start = (len(accesses) - 1) * cycle.PERIOD_NS
        waves = cycle.stimulus(accesses, codes)
        temp, vdd, vddl = conditions or (None, None, None)
        lines = deck.command_header(f"NYACS sense slice, {kind} read", temp, vdd, vddl)
        levels = list(before_levels or [0.0] * (len(accesses) - 1)) + [vovr]
        source = f"{vovr:.5f}"
        if len(levels) > 1:
            steps = [f"0 {levels[0]:.5f}"]
            for index, level in enumerate(levels[1:], start=1):
                edge = index * cycle.PERIOD_NS - 5
                steps.append(f"{edge:g}n {levels[index - 1]:.5f} {edge + 1:g}n {level:.5f}")
            source = "pwl(" + " ".join(steps) + ")"
        lines += deck.sense_slice(waves, ROWS, codes, source)
        lines += deck.hold_start("xcols.")
        if start_levels:
            lines += ["", "* START LEVELS", ".ic " + " ".join(f"v({node})={level}" for node, level in start_levels.items())]
        lines += deck.tran(start + STOP_NS, 1)
        lines += ["", ".control", "save " + " ".join(SAVE + ["v(vdda)", "v(vddl)", "v(temperature)"]), "run",
                  "meas tran vdda_level find v(vdda) at=1n", "meas tran vddl_level find v(vddl) at=1n",
                  "meas tran temp_c find v(temperature) at=1n",
                  'echo "vdda_level = $&vdda_level"', 'echo "vddl_level = $&vddl_level"', 'echo "temp_c = $&temp_c"',
                  "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(SAVE), ".endc", ".end"]
        expect = ["vdda_level", "vddl_level", "temp_c"]
        # The slice can stall with "timestep too small" as a latch fires. Such a read is run again
        # with tighter integration, at most twice, and counted; a third stall fails the bench.
        for attempt, options in enumerate((None, *TIGHTER)):
            if options:
                self.retries += 1
                lines = [options if line.startswith(".option method=") else line for line in lines]
            try:
                figures = ngspice.run(lines, self.folder, f"{name}_{attempt}" if attempt else name, expect)
                break
            except ngspice.SimulationError:
                if attempt == len(TIGHTER):
                    raise
        table = self.folder / f"{name}.txt"
        read = threshold.read_decisions(table, vovr, figures["vdda_level"], figures["vddl_level"], start * 1e-9,
                                        (start + SAMPLE_NS) * 1e-9, inside="xcols.",
                                        taken=(start + cycle.TAKEN_NS) * 1e-9)
        if kind in ("read", "threshold"):
            columns = threshold.load_table(table)
            release = (start + RELEASE_NS) * 1e-9
            self.reference_at_release.append(threshold.value_at(columns, "v(xcols.rbl)", release))
            if kind == "threshold":
                for column in range(8):
                    line = threshold.value_at(columns, f"v(xcols.bl{column})", release)
                    self.forcing_error = max(self.forcing_error, abs(line - vovr))
        return read, figures

    def print_counts(self):
        print(f"crossed_columns = {self.crossed}")
        print(f"reads = {self.reads}")
        print(f"reads_run_again = {self.retries}")

    def trim(self):
        codes = [0] * 8
        temperature = None
        for bit in (3, 2, 1, 0):
            trial = [code | (1 << bit) for code in codes]
            read, figures = self.read("trim", trial, conditions=(TRIM_TEMP, TRIM_VDD, TRIM_VDDL))
            temperature = figures["temp_c"]
            codes = [code if kept else code & ~(1 << bit) for code, kept in zip(trial, read.bits)]
        return codes, temperature

    def search(self, codes, midpoint, resolution, **read_options):
        """Every column's flip within resolution, from a first read with VOVR at the midpoint. The lines
        drift from VOVR after OVEXT lets go, so the search is centred on the midpoint less that drift."""
        first, _ = self.read("threshold", codes, midpoint, **read_options)
        centre = midpoint - (sum(first.bitlines) / len(first.bitlines) - midpoint)
        taken = [first]
        while (level := threshold.search_level(taken, centre, SPAN_V, WIDEST_V, resolution, MOST_READS)) is not None:
            taken.append(self.read("threshold", codes, level, **read_options)[0])
        # Decisions that cross over next to a flip, no wider than the resolution, are taken at the middle.
        found = threshold.flip_points(taken, resolution)
        self.crossed += len(found.crossed)
        return found


def main():
    slice_ = Slice(os.environ.get("SIGNOFF_DIR", "."))

    # MIDPOINT AT THE CORNER
    read, figures = slice_.read("read", [8] * 8)
    ones = [read.bitlines[c] for c in range(8) if (cycle.CHECKERBOARD[0] >> c) & 1]
    zeros = [read.bitlines[c] for c in range(8) if not (cycle.CHECKERBOARD[0] >> c) & 1]
    v1, v0 = sum(ones) / len(ones), sum(zeros) / len(zeros)
    midpoint = (v1 + v0) / 2
    print(f"v1 = {v1:.5f}")
    print(f"v0 = {v0:.5f}")
    print(f"midpoint_v = {midpoint:.5f}")
    print(f"reference_offset_mv = {(read.reference - midpoint) * 1e3:.2f}")
    print(f"run_temp_c = {figures['temp_c']:g}")

    # TRIM AT 25 C AND 3.3 V
    codes, trim_temperature = slice_.trim()
    for column, code in enumerate(codes):
        print(f"trim_code_{column} = {code}")
    print(f"trim_temp_c = {trim_temperature:g}")

    # THRESHOLDS
    untrimmed = slice_.search([8] * 8, midpoint, UNTRIMMED_RESOLUTION_V)
    trimmed = slice_.search(codes, midpoint, RESOLUTION_V)
    for label, found in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        error, column = threshold.worst_error(found, midpoint)
        for index, value in enumerate(found):
            print(f"{label}_column{index}_mv = {(value - midpoint) * 1e3:.2f}")
        print(f"{label}_error_mv = {error * 1e3:.2f}")
        print(f"{label}_worst_column = {column}")
    slice_.print_counts()

    # FORCING PATH
    # OVEXT must force the eight data lines and leave RBL to its cell, whatever VOVR is.
    spread = max(slice_.reference_at_release) - min(slice_.reference_at_release)
    print(f"forcing_error_mv = {slice_.forcing_error * 1e3:.2f}")
    print(f"reference_shift_mv = {spread * 1e3:.2f}")


def cli():
    ngspice.run_bench(main, "threshold")


if __name__ == "__main__":
    cli()
