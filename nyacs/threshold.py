"""Column thresholds from threshold test reads.

Each read leaves an ngspice wrdata table (single time scale, vector names on the first line) with the
bitlines, the reference line, LEN and the outputs Q. The bitline and reference voltages are taken at
the decision (LEN crossing half of VDDA) and the bit is Q at the sample time.
"""

from dataclasses import dataclass
from pathlib import Path

COLUMNS = 8


class WaveformError(ValueError):
    """A table that is missing, garbled or too short for the read."""


class PolarityError(ValueError):
    """A column that reads 1 for a lower bitline than one that read 0."""


@dataclass
class Read:
    forced: float  # the level the bench put on VOVR
    bitlines: list  # volts at the decision, one a column
    reference: float  # volts on RBL at the decision
    bits: list  # 0 or 1, one a column


def load_table(path):
    """Columns of a wrdata file by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short for a read")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise WaveformError(f"{path}: no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def value_at(columns, name, when):
    time = columns["time"]
    if name not in columns:
        raise WaveformError(f"no vector {name}")
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{name} at {when * 1e9:.2f} ns is outside the table ({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")
    values = columns[name]
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(columns, name, level, after, rising=True):
    """First time after `after` that the vector crosses level in the given sense."""
    time, values = columns["time"], columns[name]
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, above = values[index - 1], values[index]
        if (rising and below < level <= above) or (not rising and below > level >= above):
            share = (level - below) / (above - below)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError(f"{name} never crosses {level:.3f} V {'up' if rising else 'down'} after {after * 1e9:.2f} ns")


def read_decisions(path, forced, vdda, vddl, start, sample, inside=""):
    """One threshold test read: bitlines and reference at the decision, and the bits latched.

    inside is the instance path of the bitlines and RBL (such as "xcols."); LEN and Q are the bench's.
    """
    columns = load_table(path)
    decision = crossing(columns, "v(len)", vdda / 2, start)
    bitlines = [value_at(columns, f"v({inside}bl{column})", decision) for column in range(COLUMNS)]
    reference = value_at(columns, f"v({inside}rbl)", decision)
    bits = [int(value_at(columns, f"v(q{column})", sample) > vddl / 2) for column in range(COLUMNS)]
    return Read(forced, bitlines, reference, bits)


def flip_points(reads):
    """Each column's threshold: halfway between its highest bitline read as 0 and lowest read as 1."""
    thresholds = []
    for column in range(COLUMNS):
        zeros = [read.bitlines[column] for read in reads if read.bits[column] == 0]
        ones = [read.bitlines[column] for read in reads if read.bits[column] == 1]
        if not zeros or not ones:
            raise WaveformError(f"column {column}: reads give only {'ones' if ones else 'zeros'}, no flip found")
        if max(zeros) >= min(ones):
            if max(ones) <= min(zeros):
                raise PolarityError(f"column {column}: reads 1 below {min(zeros):.4f} V and 0 above, polarity swapped")
            raise PolarityError(f"column {column}: 0 at {max(zeros):.4f} V above a 1 at {min(ones):.4f} V")
        thresholds.append((max(zeros) + min(ones)) / 2)
    return thresholds


def worst_error(thresholds, midpoint):
    """Largest |threshold - midpoint| over the columns, in volts, and the column that has it."""
    if not thresholds:
        raise ValueError("no thresholds")
    errors = [abs(value - midpoint) for value in thresholds]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def next_level(reads, low, high, resolution):
    """The VOVR level for the next read, or None once every column's flip is bracketed within resolution.

    The first two reads are at the ends of the range, so a column that never flips shows up. Each
    column's flip lies between the highest level it read as 0 and the lowest it read as 1. The next
    level halves the widest such interval, so one read narrows every column whose interval holds it.
    """
    taken = [read.forced for read in reads]
    for end in (low, high):
        if not any(abs(level - end) < resolution / 100 for level in taken):
            return end
    widest, choice = resolution, None
    for column in range(COLUMNS):
        zeros = [read.forced for read in reads if read.bits[column] == 0]
        ones = [read.forced for read in reads if read.bits[column] == 1]
        below = max(zeros, default=low)
        above = min(ones, default=high)
        if above - below > widest:
            widest, choice = above - below, (above + below) / 2
    return choice
