"""Runs one ngspice deck in a folder and reads the figures that it echoes."""

import math
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    """ngspice failed, reported an error, or left out a figure that was asked for."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log

    @property
    def stalled(self):
        return "Timestep too small" in self.log

    @property
    def no_operating_point(self):
        return "op failed" in self.log.lower()


def run(lines, folder, name, expect=(), on_line=None, on_start=None):
    """The figures that the deck echoes. on_line, if given, sees each line of ngspice's output as it comes,
    and on_start the ngspice process as it starts."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True, errors="replace")
        if on_start:
            on_start(process)
        # A failure while reading must not leave ngspice blocked on a full pipe.
        try:
            for line in process.stdout:
                stream.write(line)
                if on_line:
                    on_line(line.rstrip("\n"))
        except BaseException:
            process.kill()
            raise
        finally:
            process.stdout.close()
            returncode = process.wait()
    text = log.read_text(errors="replace")
    # A stall comes first, as the measures that it leaves without data fail after it.
    stalls = [line.strip() for line in text.splitlines() if "Timestep too small" in line]
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "failed!" in line]
    if returncode != 0 or errors or stalls:
        shown = "; ".join((stalls + errors)[:3]) or f"exit {returncode}"
        raise SimulationError(f"{deck}: {shown}", text)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise SimulationError(f"{log}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{log}: {line.strip()!r} is not a finite number")
            figures[match[1]] = value
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"{log}: no figure {', '.join(missing)}")
    return figures


def run_bench(main, bench):
    """Runs a command bench's main and exits non-zero, naming the bench, on any failure it can report.
    WaveformError, PolarityError and SearchError are ValueErrors, as are a bad trim code, a Q at
    neither rail and a search that cannot start."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"{bench}: {error}")
