#!/usr/bin/env python3
"""Draws the Sawyer-Tower loop written by benches/fe_loop.sp."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD_S = 1e-3


def read_loop(path):
    """Returns (voltage, polarization) of the second period from a wrdata file of vcell and p."""
    voltage, polarization = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: expected 4 columns, got {len(fields)}")
        time, vcell, _, p = (float(field) for field in fields)
        if time >= PERIOD_S:
            voltage.append(vcell)
            polarization.append(p)
    if len(voltage) < 100:
        raise ValueError(f"{path}: second period missing ({len(voltage)} points)")
    return voltage, polarization


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=ROOT / "build/sim/fe_loop-tt/fe_loop.txt")
    parser.add_argument("png", nargs="?", default=ROOT / "doc/fe_loop.png")
    args = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("matplotlib is not installed, so no plot was drawn")

    voltage, polarization = read_loop(args.data)
    figure, axes = plt.subplots(figsize=(4, 3), dpi=100)
    axes.plot(voltage, polarization, linewidth=1.2)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.axvline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("voltage across the cell (V)")
    axes.set_ylabel("polarization (uC/cm$^2$)")
    axes.set_title("fecap, 1 kHz, 3 V, 10 nF", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
