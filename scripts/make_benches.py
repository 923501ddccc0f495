#!/usr/bin/env python3
"""Writes the macro's plain ngspice benches into benches/ (or the folder given)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nyacs import cycle, deck  # noqa: E402
from nyacs.cycle import Access  # noqa: E402

CHECKERBOARD_ROWS = [cycle.row_word(byte) for byte in cycle.CHECKERBOARD]
LINES = [f"wl{row}" for row in range(16)] + [f"pl{row}" for row in range(16)]


def keep(holder, value, sense):
    """Control lines that keep in holder the smaller (lt) or the larger (gt) of itself and value."""
    return [f"if {value} {sense} {holder}", f"let {holder} = {value}", "end"]


def control(body, save):
    return ["", ".control", "save " + " ".join(save), "run", *body, ".endc", ".end"]


def margin():
    accesses = [Access("read", 0, cycle.CHECKERBOARD[0]), Access("read", 1, cycle.CHECKERBOARD[1])]
    waves = cycle.stimulus(accesses)
    # The converter gates join the lines as the level-shifted SEN rises, which trails the pin by up
    # to a few nanoseconds at the slow corners, so the lines are read as it starts to rise.
    body = deck.sample_checks(accesses) + [
        "meas tran vdda_level find v(vdda) at=1n",
        "let sen_start = vdda_level / 10",
        "let one = 10",
        "let zero = 10",
    ]
    for index, access in enumerate(accesses):
        base = index * cycle.PERIOD_NS
        body.append(f"meas tran taken{index} when v(xnyacs.sen_hv)=$&sen_start rise=1 td={base:g}n")
        body.append(f"meas tran vref{index} find v(xnyacs.xcols.rbl) at=$&taken{index}")
        for column in range(8):
            name = f"bl{index}_{column}"
            body.append(f"meas tran {name} find v(xnyacs.xcols.bl{column}) at=$&taken{index}")
            if (access.data >> column) & 1:
                body += keep("one", f"{name} - vref{index}", "lt")
            else:
                body += keep("zero", f"vref{index} - {name}", "lt")
    lines_saved = ["v(xnyacs.sen_hv)", "v(xnyacs.xcols.rbl)"] + [f"v(xnyacs.xcols.bl{column})" for column in range(8)]
    body += [
        'echo "v1_minus_vref = $&one"',
        'echo "vref_minus_v0 = $&zero"',
        'echo "errors = $&errors"',
        # the datasheet's bitline plot
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata bitlines.txt " + " ".join(lines_saved),
    ]
    save = ["v(vddl)", "v(vdda)"] + lines_saved + [f"v(q{column})" for column in range(8)]
    lines = deck.header("NYACS read margins as the converters take the lines, checkerboard and inverse rows")
    lines += deck.macro(waves, CHECKERBOARD_ROWS) + deck.tran(2 * cycle.PERIOD_NS, most_step_ns=deck.FINE_STEP_NS)
    return lines + control(body, save)


def access(most_step_ns=deck.FINE_STEP_NS):
    # Every column toggles between the reads, so each Q edge of both signs is timed.
    accesses = [Access("read", row, cycle.CHECKERBOARD[row]) for row in (0, 1, 0)]
    waves = cycle.stimulus(accesses)
    body = deck.sample_checks(accesses) + [
        "meas tran vdda_level find v(vdda) at=1n",
        "let wl_half = vdda_level / 2",
        "let q_half = vddl_level / 2",
        "let worst = 0",
    ]
    for index in (1, 2):
        row = accesses[index].row
        base = index * cycle.PERIOD_NS
        body.append(f"meas tran wl{index} when v(xnyacs.wl{row})=$&wl_half rise=1 td={base:g}n")
        for column in range(8):
            name = f"q{index}_edge{column}"
            body.append(f"meas tran {name} when v(q{column})=$&q_half cross=1 td={base + 8:g}n")
            body += keep("worst", f"{name} - wl{index}", "gt")
    body += ["let t_access_ns = worst * 1e9", 'echo "t_access_ns = $&t_access_ns"', 'echo "errors = $&errors"']
    save = ["v(vddl)", "v(vdda)", "v(xnyacs.wl0)", "v(xnyacs.wl1)"] + [f"v(q{column})" for column in range(8)]
    lines = deck.header("NYACS read access, wordline rise to latched data, both data values")
    lines += deck.macro(waves, CHECKERBOARD_ROWS) + deck.tran(3 * cycle.PERIOD_NS, most_step_ns=most_step_ns)
    return lines + control(body, save)


ONES_ROWS = [cycle.row_word(byte) for byte in cycle.PATTERNS["ones"]]


def supply():
    # Every row holds all ones, the stored data that draws the most VDDA current in continuous reads,
    # and rows 0 and 15 are read in turn, so all four address bits flip before every read, the
    # address order that draws the most (design notes). The first read follows none, so the figure
    # averages the four after it, two in each direction.
    rows = [0, 15, 0, 15, 0]
    accesses = [Access("read", row, cycle.PATTERNS["ones"][row]) for row in rows]
    waves = cycle.stimulus(accesses)
    body = deck.sample_checks(accesses) + [
        f"meas tran idd avg i(vvdda) from={cycle.PERIOD_NS:g}n to={len(rows) * cycle.PERIOD_NS:g}n",
        "let idd_avg_ua = -idd * 1e6",
        'echo "idd_avg_ua = $&idd_avg_ua"',
        'echo "errors = $&errors"',
    ]
    save = ["v(vddl)", "i(vvdda)"] + [f"v(q{column})" for column in range(8)]
    # Integrated as the access deck is: second-order Gear gave about 2 uA less on the same deck, so it
    # is not used for this figure.
    lines = deck.header("NYACS average VDDA current in continuous 10 MHz reads of all-ones rows, all address bits flipping")
    lines += deck.macro(waves, ONES_ROWS) + deck.tran(len(rows) * cycle.PERIOD_NS, most_step_ns=deck.FINE_STEP_NS)
    return lines + control(body, save)


VDDL_ON_NS = 300.0
VDDL_LOST_NS = 540.0
VDDL_BACK_NS = 760.0
QUIET = ((0, 395), (VDDL_LOST_NS - 5, 795))  # windows in which no WL or PL may rise


def powerup():
    # VDDA first and VDDL 300 ns later, a read, VDDL lost in an idle cycle, then two reads.
    row0, row1 = (Access("read", row, cycle.CHECKERBOARD[row]) for row in (0, 1))
    accesses = [None] * 4 + [row0] + [None] * 3 + [row1, row0]
    waves = cycle.stimulus(accesses)
    vdda = "pwl(0 0 20n {vdd})"
    vddl = (f"pwl(0 0 {VDDL_ON_NS:g}n 0 {VDDL_ON_NS + 20:g}n {{vddl}} {VDDL_LOST_NS:g}n {{vddl}} "
            f"{VDDL_LOST_NS + 5:g}n 0 {VDDL_BACK_NS:g}n 0 {VDDL_BACK_NS + 20:g}n {{vddl}})")
    checks = deck.sample_checks(accesses)
    body = [f"meas tran vddl_level find v(vddl) at={VDDL_ON_NS + 50:g}n"] + checks[1:] + ["let peak = 0"]
    for line in LINES:
        for window, (start, stop) in enumerate(QUIET):
            name = f"peak_{line}_{window}"
            body.append(f"meas tran {name} max v(xnyacs.{line}) from={start:g}n to={stop:g}n")
            body += keep("peak", name, "gt")
    body += ['echo "wl_pl_peak_v = $&peak"', 'echo "errors = $&errors"', 'echo "bits_read = $&bits_read"']
    save = ["v(vddl)"] + [f"v(xnyacs.{line})" for line in LINES] + [f"v(q{column})" for column in range(8)]
    lines = deck.header("NYACS power-up with VDDA first, and VDDL lost in an idle cycle")
    lines += deck.macro(waves, CHECKERBOARD_ROWS, supplies=(vdda, vddl))
    lines += deck.tran(len(accesses) * cycle.PERIOD_NS, most_step_ns=deck.FINE_STEP_NS)
    return lines + control(body, save)


BENCHES = {"margin": margin, "access": access, "supply": supply, "powerup": powerup}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        (folder / f"{name}.sp").write_text("\n".join(build()) + "\n")


if __name__ == "__main__":
    main()
