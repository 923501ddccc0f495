"""Column thresholds on the sense slice, before and after a trim taken at 25 C and 3.3 V."""

import os
import sys
from pathlib import Path

from . import cycle, deck, ngspice, threshold
from .cycle import Access

STOP_NS = 33.0
SAMPLE_NS = 32.0  # the hold latch has Q by now, 6 ns after LEN
SPAN_V = 0.064  # searched each side of the midpoint before trim
RESOLUTION_V = 0.004  # one trim LSB; the trimmed flip is known to 2 mV
UNTRIMMED_RESOLUTION_V = 0.008  # the untrimmed flip is printed only, to 4 mV
TRIM_REACH_V = 0.06  # how far the full trim range can move a flip, with the largest LSB seen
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

    def read(self, kind, codes, vovr=0.0, conditions=None):
        """One read of the slice; returns the decisions read from its waveform table."""
        self.reads += 1
        name = f"read{self.reads:03d}"
        waves = cycle.stimulus([Access(kind, 0, check=False)], codes)
        temp, vdd, vddl = conditions or (None, None, None)
        lines = deck.command_header(f"NYACS sense slice, {kind} read", temp, vdd, vddl)
        lines += deck.sense_slice(waves, ROWS, codes, f"{vovr:.5f}")
        lines += deck.tran(STOP_NS, 1)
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
        read = threshold.read_decisions(table, vovr, figures["vdda_level"], figures["vddl_level"], 0.0,
                                        SAMPLE_NS * 1e-9, inside="xcols.")
        if kind in ("read", "threshold"):
            columns = threshold.load_table(table)
            release = RELEASE_NS * 1e-9
            self.reference_at_release.append(threshold.value_at(columns, "v(xcols.rbl)", release))
            if kind == "threshold":
                for column in range(8):
                    line = threshold.value_at(columns, f"v(xcols.bl{column})", release)
                    self.forcing_error = max(self.forcing_error, abs(line - vovr))
        return read, figures

    def trim(self):
        codes = [0] * 8
        temperature = None
        for bit in (3, 2, 1, 0):
            trial = [code | (1 << bit) for code in codes]
            read, figures = self.read("trim", trial, conditions=(TRIM_TEMP, TRIM_VDD, TRIM_VDDL))
            temperature = figures["temp_c"]
            codes = [code if kept else code & ~(1 << bit) for code, kept in zip(trial, read.bits)]
        return codes, temperature

    def search(self, codes, centre, span, resolution):
        """Every column's flip within resolution. The range starts at span each side of centre and
        doubles on a side where some column has not flipped, up to WIDEST_V."""
        low, high = centre - span, centre + span
        taken = []
        while True:
            level = threshold.next_level(taken, low, high, resolution)
            if level is None:
                return threshold.flip_points(taken)
            if len(taken) == MOST_READS:
                raise threshold.WaveformError(f"no bracket within {resolution * 1e3:g} mV after {MOST_READS} reads")
            read, _ = self.read("threshold", codes, level)
            taken.append(read)
            if read.forced == high and 0 in read.bits and high - centre < WIDEST_V:
                high = centre + 2 * (high - centre)
            if read.forced == low and 1 in read.bits and centre - low < WIDEST_V:
                low = centre - 2 * (centre - low)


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
    print(f"run_temp_c = {figures['temp_c']:g}")

    # TRIM AT 25 C AND 3.3 V
    codes, trim_temperature = slice_.trim()
    for column, code in enumerate(codes):
        print(f"trim_code_{column} = {code}")
    print(f"trim_temp_c = {trim_temperature:g}")

    # THRESHOLDS
    # The trimmed search starts around the untrimmed flips, which the trim can move by TRIM_REACH_V.
    untrimmed = slice_.search([8] * 8, midpoint, SPAN_V, UNTRIMMED_RESOLUTION_V)
    centre = (max(untrimmed) + min(untrimmed)) / 2
    span = (max(untrimmed) - min(untrimmed)) / 2 + TRIM_REACH_V
    trimmed = slice_.search(codes, centre, span, RESOLUTION_V)
    for label, found in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        error, column = threshold.worst_error(found, midpoint)
        for index, value in enumerate(found):
            print(f"{label}_column{index}_mv = {(value - midpoint) * 1e3:.2f}")
        print(f"{label}_error_mv = {error * 1e3:.2f}")
        print(f"{label}_worst_column = {column}")
    print(f"reads = {slice_.reads}")
    print(f"reads_run_again = {slice_.retries}")

    # FORCING PATH
    # OVEXT must force the eight data lines and leave RBL to its cell, whatever VOVR is.
    spread = max(slice_.reference_at_release) - min(slice_.reference_at_release)
    print(f"forcing_error_mv = {slice_.forcing_error * 1e3:.2f}")
    print(f"reference_shift_mv = {spread * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, threshold.WaveformError, threshold.PolarityError) as error:
        sys.exit(f"threshold: {error}")
