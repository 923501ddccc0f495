#!/usr/bin/env python3
"""Runs the access bench at looser step limits at every corner and compares the bits with the bench's own."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import make_benches  # noqa: E402
from nyacs import deck  # noqa: E402

FOLDER = ROOT / "build" / "steps"
OUT = FOLDER / "runs"
CORES = 5
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
LOOSER_NS = [0.3, 0.5]
Q_FIGURE = re.compile(r"^(q\d_\d)\s*=\s*(\S+)$")
LEVEL = re.compile(r"^vddl_level\s*=\s*(\S+)$")


class StepError(Exception):
    pass


def bench_name(step_ns):
    return f"access_step_{round(step_ns * 1000):03d}ps"


def read_bits(log):
    """{qN_C: 0 or 1} from the access bench's log, each Q taken against half of VDDL."""
    log = Path(log)
    if not log.is_file():
        raise StepError(f"{log}: missing")
    text = log.read_text()
    if "too small" in text or "simulation(s) aborted" in text:
        raise StepError(f"{log}: the run stopped before its end")
    levels, bits = [], {}
    for line in text.splitlines():
        line = line.strip()
        if found := LEVEL.match(line):
            levels.append(float(found.group(1)))
        elif found := Q_FIGURE.match(line):
            value = float(found.group(2))
            if value != value:
                raise StepError(f"{log}: {found.group(1)} is nan")
            bits[found.group(1)] = value
    if len(levels) != 1 or not levels[0] > 0:
        raise StepError(f"{log}: no VDDL level")
    if not bits:
        raise StepError(f"{log}: no Q figures")
    return {name: int(value > levels[0] / 2) for name, value in bits.items()}


def differences(reference, other):
    """Names of the bits that differ, or that only one of the two logs has."""
    return sorted(name for name in set(reference) | set(other) if reference.get(name) != other.get(name))


def configuration():
    lines = ['include = "signoff/nyacs.toml"', 'name = "steps"', ""]
    for step in LOOSER_NS:
        lines += ["[[bench]]", f'name = "{bench_name(step)}"', f'deck = "build/steps/{bench_name(step)}.sp"',
                  "minutes = 20", ""]
    return "\n".join(lines)


def run(config, benches, corners, cores):
    """Every bench at every corner in one signoff sim, whose own verdict is not used here."""
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
                    "-j", str(cores), "--out", str(OUT.relative_to(ROOT))], cwd=ROOT, stdin=subprocess.DEVNULL)


def main():
    corners = sys.argv[1:] or CORNERS
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        sys.exit(f"step check: unknown corner {', '.join(unknown)}")
    FOLDER.mkdir(parents=True, exist_ok=True)
    for step in LOOSER_NS:
        (FOLDER / f"{bench_name(step)}.sp").write_text("\n".join(make_benches.access(step)) + "\n")
    config = FOLDER / "steps.toml"
    config.write_text(configuration())

    benches = {deck.FINE_STEP_NS: "access"} | {step: bench_name(step) for step in LOOSER_NS}
    run(config, list(benches.values()), corners, CORES)
    rows, failed = [], False
    for corner in corners:
        bits = {}
        for step, bench in benches.items():
            try:
                bits[step] = read_bits(OUT / "spec" / bench / corner / "run.log")
            except StepError as error:
                bits[step] = None
                print(f"step check: {error}")
        for step in LOOSER_NS:
            if bits[deck.FINE_STEP_NS] is None or bits[step] is None:
                rows.append((corner, step, "no result"))
                failed = True
                continue
            changed = differences(bits[deck.FINE_STEP_NS], bits[step])
            rows.append((corner, step, "same bits" if not changed else f"{len(changed)} bits differ: "
                         + " ".join(changed)))
            failed = failed or bool(changed)
    print(f"\n| corner | step limit | against {deck.FINE_STEP_NS} ns |\n|---|---|---|")
    for corner, step, result in rows:
        print(f"| {corner} | {step} ns | {result} |")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
