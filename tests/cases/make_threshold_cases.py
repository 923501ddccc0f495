#!/usr/bin/env python3
"""Writes the synthetic threshold test reads in tests/cases/threshold/ (committed with this generator)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent / "threshold"
VDDA, VDDL = 3.3, 1.2
KICK = 0.045  # bitlines sit this far above the forced level at the decision
THRESHOLDS = [0.990, 0.996, 1.002, 1.005, 1.009, 1.013, 0.982, 1.017]  # volts, one a column
REFERENCE = 1.000
LEVELS = [0.900 + 0.004 * step for step in range(31)]  # forced VOVR levels

# Extra reads next to two flips, each with one decision out of order. Column 4 reads 1 at 1.0082 V
# and 0 at 1.0098 V (crossed over 1.6 mV), column 6 reads 1 at 0.9818 V and 0 at 0.9822 V (0.4 mV).
CROSSED = [(0.9818, {6: 1}), (0.9822, {6: 0}), (1.0082, {4: 1}), (1.0098, {4: 0})]  # bitline, forced bits


def table(forced, thresholds=THRESHOLDS, swapped=(), stop_ns=60, bits=None, without=(), inside=""):
    names = (["time", "v(len)", f"v({inside}rbl)"] + [f"v({inside}bl{c})" for c in range(8)]
             + [f"v(q{c})" for c in range(8)])
    rows = [" ".join(names)]
    bitline = forced + KICK
    for step in [0, 10, 20, 25, 26, 27, 28, 30, 40, 50, 60]:
        if step > stop_ns:
            break
        time = step * 1e-9
        enable = 0.0 if step < 26 else VDDA
        values = [time, enable, REFERENCE]
        values += [bitline] * 8
        for column, threshold in enumerate(thresholds):
            bit = (bitline < threshold) if column in swapped else (bitline > threshold)
            bit = (bits or {}).get(column, bit)
            values.append(VDDL if bit and step >= 28 else 0.0)
        rows.append(" ".join(f"{value:.6e}" for value in values))
    kept = [index for index, name in enumerate(names) if name not in without]
    rows = [" ".join(row.split()[index] for index in kept) for row in rows]
    return "\n".join(rows) + "\n"


def replaced(text, step, name, word):
    """The table with one value, at the row of time step (ns) and vector name, written as word."""
    rows = [row.split() for row in text.splitlines()]
    column = rows[0].index(name)
    row = next(row for row in rows[1:] if abs(float(row[0]) - step * 1e-9) < 1e-12)
    row[column] = word
    return "\n".join(" ".join(row) for row in rows) + "\n"


def main():
    HERE.mkdir(exist_ok=True)
    for index, forced in enumerate(LEVELS):
        (HERE / f"known_{index:02d}.txt").write_text(table(forced - KICK + 0.0001))
    for index, forced in enumerate(LEVELS):
        (HERE / f"swapped_{index:02d}.txt").write_text(table(forced - KICK + 0.0001, swapped=(3,)))
    for index, (bitline, bits) in enumerate(CROSSED):
        (HERE / f"crossed_{index}.txt").write_text(table(bitline - KICK, bits=bits))
    (HERE / "truncated.txt").write_text(table(0.95, stop_ns=27))
    garbled = table(0.95).splitlines()
    garbled[5] = garbled[5].replace("e", "x", 3)
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")

    # Values that parse as floats but are no level, each where the read uses it: the lines at the
    # decision (25.5 ns), Q at the sample (50 ns), and LEN at the step before it rises.
    good = table(0.95)
    for name, step, vector, word in [
        ("nan_bitline", 26, "v(bl3)", "nan"),
        ("inf_bitline", 26, "v(bl3)", "inf"),
        ("nan_reference", 25, "v(rbl)", "nan"),
        ("minus_inf_reference", 26, "v(rbl)", "-inf"),
        ("nan_q", 50, "v(q6)", "nan"),
        ("inf_q", 50, "v(q6)", "inf"),
        ("nan_time", 40, "time", "nan"),
        ("inf_time", 60, "time", "inf"),
        ("inf_len", 25, "v(len)", "inf"),
        ("nan_len", 25, "v(len)", "nan"),
    ]:
        (HERE / f"{name}.txt").write_text(replaced(good, step, vector, word))
    (HERE / "missing_len.txt").write_text(table(0.95, without=("v(len)",)))

    # Q5 between the rails at the sample. Its line (0.995 V) is below its 1.013 V threshold, so
    # the good table has Q5 at 0.
    for name, level in [("mid_q", VDDL / 2), ("low_band_q", 0.26 * VDDL), ("high_band_q", 0.74 * VDDL),
                        ("low_rail_q", 0.25 * VDDL), ("high_rail_q", 0.75 * VDDL)]:
        (HERE / f"{name}.txt").write_text(replaced(good, 50, "v(q5)", f"{level:.6e}"))

    # A sense slice read for the command benches, which sample Q at 37 ns, with Q5 at half VDDL.
    undecided = table(0.95, inside="xcols.")
    for step in (30, 40):
        undecided = replaced(undecided, step, "v(q5)", f"{VDDL / 2:.6e}")
    (HERE / "slice_mid_q.txt").write_text(undecided)


if __name__ == "__main__":
    main()
