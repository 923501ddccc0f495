#!/usr/bin/env python3
"""Draws the datasheet's read and threshold figures from the spec folder of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nyacs.threshold import WaveformError, load_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SAMPLES = 8
COLUMNS = 8
LIMIT_MV = 25
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


class PlotError(Exception):
    pass


def read_figures(path):
    """The 'name = number' lines of a bench log; anything else on such a line is an error."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number ({text!r})") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise PlotError(f"{path}: {name} is {text}")
        figures[name] = value
    return figures


def worst_margin_corner(margins):
    """The corner whose smaller read margin is the least, from {corner: (one, zero)} in volts."""
    if not margins:
        raise PlotError("no margin figures")
    return min(margins, key=lambda corner: min(margins[corner]))


def read_margins(spec):
    """{corner: (one, zero)} in volts, and {corner: every figure of its log}."""
    margins, logs = {}, {}
    for corner in CORNERS:
        logs[corner] = figures = read_figures(Path(spec) / "margin" / corner / "run.log")
        try:
            margins[corner] = (figures["v1_minus_vref"], figures["vref_minus_v0"])
        except KeyError as missing:
            raise PlotError(f"margin at {corner}: no {missing.args[0]}") from None
    return margins, logs


def read_table(path):
    """Columns of a wrdata table by vector name, with at least ten time points."""
    try:
        columns = load_table(path)
    except WaveformError as error:
        raise PlotError(str(error)) from None
    if len(columns["time"]) < 10:
        raise PlotError(f"{path}: {len(columns['time'])} time points")
    return columns


def read_thresholds(spec):
    """{corner: [(untrimmed, trimmed) per sample]} with each a list of the eight column offsets in mV."""
    found = {}
    for corner in CORNERS:
        samples = []
        for sample in range(1, SAMPLES + 1):
            figures = read_figures(Path(spec) / "threshold" / f"{corner}_sample_{sample}" / "command.log")
            try:
                samples.append(tuple([figures[f"{kind}_column{column}_mv"] for column in range(COLUMNS)]
                                     for kind in ("untrimmed", "trimmed")))
            except KeyError as missing:
                raise PlotError(f"threshold at {corner} sample {sample}: no {missing.args[0]}") from None
        found[corner] = samples
    return found


def plot_read(spec, png, plt):
    margins, logs = read_margins(spec)
    corner = worst_margin_corner(margins)
    table = read_table(Path(spec) / "margin" / corner / "bitlines.txt")
    time_ns = [value * 1e9 for value in table["time"]]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for column in range(COLUMNS):
        axes.plot(time_ns, table[f"v(xnyacs.xcols.bl{column})"], linewidth=0.8,
                  color="tab:blue" if column % 2 == 0 else "tab:orange")
    axes.plot(time_ns, table["v(xnyacs.xcols.rbl)"], linewidth=1.4, color="black", label="Vref (RBL)")
    axes.plot([], [], color="tab:blue", label="columns reading 1")
    axes.plot([], [], color="tab:orange", label="columns reading 0")
    taken = logs[corner].get("taken0")
    if taken is None:
        raise PlotError(f"margin at {corner}: no taken0")
    axes.axvline(taken * 1e9, color="grey", linestyle="--", linewidth=0.8, label="margins taken (SEN)")
    axes.set_xlim(5, 40)
    axes.set_ylim(-0.05, 1.6)
    axes.set_xlabel("time in the cycle (ns)")
    axes.set_ylabel("bitline (V)")
    one, zero = margins[corner]
    axes.set_title(f"read of row 0 at {corner}, V1 - Vref {one * 1e3:.0f} mV, "
                   f"Vref - V0 {zero * 1e3:.0f} mV", fontsize=8)
    axes.legend(fontsize=7, loc="lower center")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    return corner


def plot_thresholds(spec, png, plt):
    found = read_thresholds(spec)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        for sample, (untrimmed, trimmed) in enumerate(found[corner]):
            x = index * (SAMPLES + 2) + sample
            axes.scatter([x] * COLUMNS, untrimmed, s=8, facecolors="none", edgecolors="grey", linewidths=0.6)
            axes.scatter([x] * COLUMNS, trimmed, s=8, color="tab:blue")
    for level in (LIMIT_MV, -LIMIT_MV):
        axes.axhline(level, color="tab:red", linewidth=0.8)
    axes.scatter([], [], s=8, facecolors="none", edgecolors="grey", label="untrimmed (16 mV search step)")
    axes.scatter([], [], s=8, color="tab:blue", label="trimmed (4 mV search step)")
    axes.set_xticks([index * (SAMPLES + 2) + (SAMPLES - 1) / 2 for index in range(len(CORNERS))])
    axes.set_xticklabels(CORNERS, fontsize=8)
    axes.set_xlabel("corner, eight mismatch samples each")
    axes.set_ylabel("threshold - midpoint (mV)")
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=ROOT / "build/signoff/nyacs/spec")
    parser.add_argument("--doc", default=ROOT / "doc")
    args = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("matplotlib is not installed, so no plot was drawn")
    try:
        corner = plot_read(args.spec, Path(args.doc) / "read_bitlines.png", plt)
        plot_thresholds(args.spec, Path(args.doc) / "thresholds.png", plt)
    except PlotError as error:
        sys.exit(f"sense_plots: {error}")
    print(f"wrote {args.doc}/read_bitlines.png ({corner}) and {args.doc}/thresholds.png from {args.spec}")


if __name__ == "__main__":
    main()
