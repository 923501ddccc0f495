"""The four patterns written and read back in four parts, each from the stated array of the pattern before."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cycle, deck, ngspice
from .cycle import Access

POWER_UP_ROWS = [cycle.row_word(0)] * 16  # the array as a power-up leaves it in the benches
FIGURES = ["errors", "bits_read", "clock_mhz", "run_temp_c"]


def start_rows(part):
    """The stated array that a part starts from: the pattern of the part before, or the power-up array."""
    if not 0 <= part < len(cycle.PATTERNS):
        raise ValueError(f"part {part} outside 0..{len(cycle.PATTERNS) - 1}")
    if part == 0:
        return list(POWER_UP_ROWS)
    before = list(cycle.PATTERNS)[part - 1]
    return [cycle.row_word(byte) for byte in cycle.PATTERNS[before]]


def part_lines(part, codes, title):
    name = list(cycle.PATTERNS)[part]
    accesses = cycle.pattern_accesses([name])
    waves = cycle.stimulus(accesses, codes)
    # The rate is taken over every PRE period after the first cycle.
    body = deck.sample_checks(accesses) + [
        "meas tran temp_c find v(temperature) at=1n",
        "let pre_half = vddl_level / 2",
        f"meas tran pre_span trig v(pre) val=$&pre_half rise=2 targ v(pre) val=$&pre_half rise={len(accesses)}",
        f"let clock_mhz = {len(accesses) - 2}e-6 / pre_span",
        'echo "errors = $&errors"',
        'echo "bits_read = $&bits_read"',
        'echo "clock_mhz = $&clock_mhz"',
        'echo "run_temp_c = $&temp_c"',
    ]
    lines = deck.command_header(f"{title}, part {part}: {name} from the stated array of the pattern before")
    lines += deck.macro(waves, start_rows(part)) + deck.tran(len(accesses) * cycle.PERIOD_NS)
    save = ["v(vddl)", "v(pre)", "v(temperature)"] + [f"v(q{column})" for column in range(8)]
    return lines + ["", ".control", "save " + " ".join(save), "run", *body, ".endc", ".end"]


class Parts:
    """The ngspice processes of the parts, so that the others stop once one part has failed."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = []
        self.failed = None

    def started(self, process):
        with self.lock:
            self.processes.append(process)
            if self.failed is not None:
                process.kill()

    def fail(self, part):
        with self.lock:
            if self.failed is None:
                self.failed = part
            for process in self.processes:
                if process.poll() is None:
                    process.kill()


def run_part(folder, part, codes, title, on_start=None):
    folder = Path(folder) / f"part{part}"
    folder.mkdir(parents=True, exist_ok=True)
    return deck.run_macro(part_lines(part, codes, title), folder, "patterns", FIGURES, on_start=on_start)


def run_parts(folder, codes, title):
    """Every part side by side, each in its own folder on one ngspice thread; the summed figures.

    A part that fails leaves the run without its bits, so the other parts are stopped at once.
    """
    parts = range(len(cycle.PATTERNS))
    running = Parts()

    def attempt(part):
        try:
            return run_part(folder, part, codes, title, on_start=running.started)
        except ngspice.SimulationError:
            running.fail(part)
            raise

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(attempt, part) for part in parts]
        results = []
        failures = {}
        for part, future in zip(parts, futures):
            try:
                results.append(future.result())
            except ngspice.SimulationError as error:
                failures[part] = error
    if failures:
        first = running.failed
        stopped = sorted(part for part in failures if part != first)
        note = f" (parts {', '.join(map(str, stopped))} stopped with it)" if stopped else ""
        raise ngspice.SimulationError(f"part {first}: {failures[first]}{note}")
    for part, figures in zip(parts, results):
        print(f"errors_part{part} = {figures['errors']:g}")
        print(f"bits_read_part{part} = {figures['bits_read']:g}")
    return {
        "errors": sum(figures["errors"] for figures in results),
        "bits_read": sum(figures["bits_read"] for figures in results),
        "clock_mhz": min(figures["clock_mhz"] for figures in results),
        "run_temp_c": results[0]["run_temp_c"],
        "parts_run_again": sum(figures["run_again"] for figures in results),
    }


def print_figures(figures):
    for name in FIGURES + ["parts_run_again"]:
        print(f"{name} = {figures[name]:g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print_figures(run_parts(folder, [8] * 8, "NYACS four patterns, mid-scale trim"))


def cli():
    ngspice.run_bench(main, "patterns_tt")


if __name__ == "__main__":
    cli()
