#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossed corners, outside sign-off's locked corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "corners"
RUNS = FOLDER / "runs"

# Slow transistors against fast passives, fast and hot at the low supplies, and fast transistors
# against slow passives. Slow, cold and low supplies together is the locked corner ss_cold.
CORNERS = {
    "ss_cold_passives_bcs": dict(process="ss", vdd=3.0, temp=-20, passives="bcs", vddl=1.08),
    "ff_hot_low_supply": dict(process="ff", vdd=3.0, temp=85, passives="bcs", vddl=1.08),
    "ff_hot_passives_wcs": dict(process="ff", vdd=3.6, temp=85, passives="wcs", vddl=1.32),
}
MACRO_BENCHES = ["access", "decoder", "powerup"]
BLOCK_BENCHES = ["level_shifter", "trim_shifter", "vddl_ok", "array_read"]
SUPPLIED = re.compile(r"^\s*\.(temp|lib)\b|^\s*\.param\s+vdd\b", re.IGNORECASE)


def block_deck(name):
    """The block bench without its own temperature, supply and models, which the corner supplies."""
    text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
    return "\n".join(line for line in text.splitlines() if not SUPPLIED.match(line)) + "\n"


def configuration():
    lines = ['include = "signoff/nyacs.toml"', 'name = "crossed"', ""]
    for name, corner in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', f"vdd = {corner['vdd']}",
                  f"temp = {corner['temp']}"]
        lines += [f'{part} = "{corner["passives"]}"' for part in ("res", "cap", "hbt")]
        lines += [f"params = {{vddl = {corner['vddl']}}}", ""]
    for name in BLOCK_BENCHES:
        lines += ["[[bench]]", f'name = "block_{name}"', f'deck = "build/corners/{name}.sp"', "minutes = 20", ""]
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="crossed_corners.py")
    parser.add_argument("corners", nargs="*", help="crossed corners to run (default all)")
    parser.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("CORNERS_JOBS", "1")),
                        help="simulations at once (default CORNERS_JOBS, else 1)")
    args = parser.parse_args(argv)
    args.corners = args.corners or list(CORNERS)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.exit(1, f"crossed corners: unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}\n")
    if args.jobs < 1:
        parser.exit(1, "crossed corners: --jobs takes a count of at least 1\n")
    return args


def simulate(config, bench, corner):
    """One bench at one corner on one core, in a folder of its own, so that runs side by side keep their logs."""
    out = RUNS / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
                           "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    print(f"== {bench} at {corner}\n{done.stdout}", end="" if done.stdout.endswith("\n") else "\n", flush=True)
    log = out / "spec" / bench / corner / "run.log"
    if log.is_file():
        shutil.copy(log, FOLDER / f"{bench}.{corner}.log")
    return done.returncode == 0


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in BLOCK_BENCHES:
        (FOLDER / f"{name}.sp").write_text(block_deck(name))
    config = FOLDER / "crossed.toml"
    config.write_text(configuration())

    benches = MACRO_BENCHES + [f"block_{name}" for name in BLOCK_BENCHES]
    runs = [(bench, corner) for corner in args.corners for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        passed = list(pool.map(lambda run: simulate(config, *run), runs))
    failed = [f"{bench} at {corner}" for (bench, corner), ok in zip(runs, passed) if not ok]
    if failed:
        sys.exit("crossed corners: no result from " + ", ".join(failed))


if __name__ == "__main__":
    main()
