import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, threshold
from .cycle import Access
from .thresholdrun import Slice

RESOLUTION_V = 0.001
SPAN_V = 0.004
WIDEST_V = 0.064
MOST_READS = 24
AWAY_V = 0.2  # a previous read this far from the flip gives every column the same decision
HELD = ["xcols.xcore.pg", "xcols.xcore.pc", "xcols.xcore.tg"]
POWER_UP_WAIT = [None, None]  # two idle cycles with PRE and CLAMP on, the wait that the datasheet states


def flips(slice_, centre, **read_options):
    taken = []
    while (level := threshold.search_level(taken, centre, SPAN_V, WIDEST_V, RESOLUTION_V, MOST_READS)) is not None:
        taken.append(slice_.read("threshold", [8] * 8, level, **read_options)[0])
    found = threshold.flip_points(taken, RESOLUTION_V)
    slice_.crossed += len(found.crossed)
    return found


def main():
    slice_ = Slice(os.environ.get("SIGNOFF_DIR", "."))
    read, figures = slice_.read("read", [8] * 8)
    vdda = figures["vdda_level"]

    # HISTORIES
    # The reference history is a previous threshold read that every column decides as a 1. The
    # others start after the opposite decision, and with the bias lines at 0 V and at VDDA. A start
    # at a rail is a power-up, so those reads follow the power-up wait. The previous reads address
    # row 1, because a read leaves its own row's cells about 10 mV lower for the next read of it, and
    # row 0 must be as untouched after them as after a power-up.
    centre = read.reference
    reference = flips(slice_, centre, before=[Access("threshold", 1, check=False)], before_levels=[centre + AWAY_V])
    centre = sum(reference) / len(reference)
    histories = {
        "after_zeros": dict(before=[Access("threshold", 1, check=False)], before_levels=[centre - AWAY_V]),
        "cold_0v": dict(before=POWER_UP_WAIT, start_levels={node: 0 for node in HELD}),
        "cold_vdda": dict(before=POWER_UP_WAIT, start_levels={node: f"{vdda:.3f}" for node in HELD}),
    }
    # The three searches share nothing but the centre, so they run side by side, each in its own
    # folder on one ngspice thread.
    def search(name, options):
        own = Slice(Path(slice_.folder) / name)
        own.folder.mkdir(parents=True, exist_ok=True)
        return own, flips(own, centre, **options)

    with ThreadPoolExecutor(max_workers=len(histories)) as pool:
        searches = {name: pool.submit(search, name, options) for name, options in histories.items()}
    worst = 0.0
    for name in histories:
        own, found = searches[name].result()
        slice_.reads += own.reads
        slice_.retries += own.retries
        slice_.crossed += own.crossed
        shifts = [(value - base) * 1e3 for value, base in zip(found, reference)]
        print(f"{name}_shift_mv = {max(shifts, key=abs):.2f}")
        worst = max(worst, max(abs(shift) for shift in shifts))
    print(f"threshold_history_mv = {worst:.2f}")
    slice_.print_counts()


def cli():
    ngspice.run_bench(main, "history")


if __name__ == "__main__":
    cli()
