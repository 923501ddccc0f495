"""Column thresholds from threshold test reads.

Each read leaves an ngspice wrdata table (single time scale, vector names on the first line) with the
bitlines, the reference line, LEN and the outputs Q. The bitline and reference voltages are taken at
the decision (LEN crossing half of VDDA) and the bit is Q at the sample time.
"""

import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = 8

# Q is a CMOS output on VDDL and sits within a few millivolts of a rail 2 ns after LEN, even for a
# line within 1 mV of the flip. A level in the middle half is a latch that has not resolved, which
# the logic could read either way, so it fails rather than count as a bit.
LOW_Q, HIGH_Q = 0.25, 0.75  # fractions of VDDL


class WaveformError(ValueError):
    """A table that is missing, garbled or too short for the read."""


class PolarityError(ValueError):
    """A column that reads 1 for a lower bitline than one that read 0."""


class SearchError(WaveformError):
    """A search that ends before every column's flip is bracketed."""


class Flips(list):
    """Thresholds in column order, with the columns whose flip was taken inside a crossing."""

    def __init__(self, values=()):
        super().__init__(values)
        self.crossed = []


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
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number in {' '.join(words)!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None:
        raise WaveformError(f"{path}: no time column")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WaveformError(f"{name} is {value!r}, not a finite number")


def value_at(columns, name, when):
    time = columns["time"]
    if name not in columns:
        raise WaveformError(f"no vector {name}")
    finite(f"the time of {name}", when)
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
    if name not in columns:
        raise WaveformError(f"no vector {name}")
    finite(f"the crossing level of {name}", level, after)
    time, values = columns["time"], columns[name]
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        below, above = values[index - 1], values[index]
        if (rising and below < level <= above) or (not rising and below > level >= above):
            share = (level - below) / (above - below)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise WaveformError(f"{name} never crosses {level:.3f} V {'up' if rising else 'down'} after {after * 1e9:.2f} ns")


def bit_from_level(level, vddl, name="Q"):
    """0 or 1 for a Q level near a rail of VDDL."""
    finite(name, level)
    finite("VDDL", vddl)
    if vddl <= 0:
        raise WaveformError(f"VDDL is {vddl} V")
    if level <= LOW_Q * vddl:
        return 0
    if level >= HIGH_Q * vddl:
        return 1
    raise WaveformError(f"{name} is {level:.3f} V, at neither rail of {vddl:g} V")


def check_reads(reads):
    for read in reads:
        finite("a forced level", read.forced)
        if len(read.bits) != COLUMNS or len(read.bitlines) != COLUMNS:
            raise WaveformError(f"read at {read.forced:.4f} V has {len(read.bits)} bits and "
                                f"{len(read.bitlines)} bitlines for {COLUMNS} columns")
        if any(bit not in (0, 1) for bit in read.bits):
            raise WaveformError(f"read at {read.forced:.4f} V has bits {read.bits}, not 0 or 1")
        finite(f"a line of the read at {read.forced:.4f} V", read.reference, *read.bitlines)


def read_decisions(path, forced, vdda, vddl, start, sample, inside="", taken=None):
    """One threshold test read: bitlines and reference, and the bits latched.

    The lines are read at `taken` (the instant the converters take them), or at the decision (LEN
    crossing half of VDDA) when it is None. inside is the instance path of the bitlines and RBL (such
    as "xcols."); LEN and Q are the bench's.
    """
    columns = load_table(path)
    try:
        finite("VDDA", vdda)
        finite("the forced level", forced)
        decision = crossing(columns, "v(len)", vdda / 2, start)
        if taken is None:
            taken = decision
        elif taken >= decision:
            raise WaveformError(f"lines taken at {taken * 1e9:.2f} ns, after the decision at {decision * 1e9:.2f} ns")
        bitlines = [value_at(columns, f"v({inside}bl{column})", taken) for column in range(COLUMNS)]
        reference = value_at(columns, f"v({inside}rbl)", taken)
        levels = [value_at(columns, f"v(q{column})", sample) for column in range(COLUMNS)]
        bits = [bit_from_level(level, vddl, f"Q{column}") for column, level in enumerate(levels)]
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None
    return Read(forced, bitlines, reference, bits)


def flip_points(reads, resolution=0.0):
    """Each column's threshold: halfway between its highest bitline read as 0 and lowest read as 1.

    A column can read 0 just above a bitline it read as 1, where kickback and the solver's noise
    decide the order. Such a crossing is accepted when it is no wider than resolution, and the flip
    is then the middle of the crossed interval. The columns taken this way are listed in the
    result's crossed attribute.
    """
    if not 0 <= resolution < math.inf:
        raise ValueError(f"resolution {resolution} V is negative or not a finite number")
    check_reads(reads)
    flips = Flips()
    for column in range(COLUMNS):
        zeros = [read.bitlines[column] for read in reads if read.bits[column] == 0]
        ones = [read.bitlines[column] for read in reads if read.bits[column] == 1]
        if not zeros or not ones:
            raise WaveformError(f"column {column}: reads give only {'ones' if ones else 'zeros'}, no flip found")
        highest_zero, lowest_one = max(zeros), min(ones)
        if highest_zero >= lowest_one:
            if max(ones) <= min(zeros):
                raise PolarityError(f"column {column}: reads 1 below {min(zeros):.4f} V and 0 above, polarity swapped")
            if highest_zero - lowest_one > resolution:
                raise PolarityError(f"column {column}: 0 at {highest_zero:.4f} V above a 1 at {lowest_one:.4f} V, "
                                    f"{(highest_zero - lowest_one) * 1e3:.2f} mV crossed, more than "
                                    f"{resolution * 1e3:g} mV")
            flips.crossed.append(column)
        flips.append((highest_zero + lowest_one) / 2)
    return flips


def worst_error(thresholds, midpoint):
    """Largest |threshold - midpoint| over the columns, in volts, and the column that has it."""
    if not thresholds:
        raise ValueError("no thresholds")
    finite("the midpoint", midpoint)
    finite("a threshold", *thresholds)
    errors = [abs(value - midpoint) for value in thresholds]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def next_level(reads, low, high, resolution):
    """The VOVR level for the next read, or None once every column's flip is bracketed within resolution.

    The first two reads are at the ends of the range, so a column that never flips shows up. Each
    column's flip lies between the highest level it read as 0 and the lowest it read as 1. The next
    level halves the widest such interval, so one read narrows every column whose interval holds it.
    """
    if not 0 < resolution < math.inf:
        raise ValueError(f"resolution {resolution} V is not a positive finite number")
    finite("the search range", low, high)
    check_reads(reads)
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


def search_level(reads, centre, span, widest, resolution, most_reads=None):
    """The VOVR level for the next read of a search that starts near the flips, or None when done.

    The search reads span each side of centre first. A side on which some column has not flipped
    is doubled away from centre, up to widest. The widest interval still holding a flip is then
    cut a whole number of resolution steps above its lower end, as near its middle as that allows,
    because a cut on the step grid leaves no part that needs one more read only for a fraction of
    a step. The level depends on the reads only as a set, not on their order.
    """
    if not 0 < resolution < math.inf or not 0 < span <= widest < math.inf:
        raise ValueError(f"span {span} V, widest {widest} V and resolution {resolution} V do not make a search")
    finite("the search centre", centre)
    check_reads(reads)
    near = resolution / 100  # a read counts as taken at a level this close to it
    slack = resolution * 1e-6

    def level_or_limit(level):
        if most_reads is not None and len(reads) >= most_reads:
            raise SearchError(f"no bracket within {resolution * 1e3:g} mV after {len(reads)} reads")
        return level

    # ENDS
    for side, stray_bit in ((-1, 1), (1, 0)):
        reach = span
        while True:
            level = centre + side * reach
            taken = [read for read in reads if abs(read.forced - level) < near]
            if not taken:
                return level_or_limit(level)
            stray = [column for column in range(COLUMNS) if any(read.bits[column] == stray_bit for read in taken)]
            if not stray:
                break
            if reach >= widest - slack:
                raise SearchError(f"column {stray[0]} reads {stray_bit} at {level:.4f} V, {reach * 1e3:g} mV "
                                  f"{'below' if side < 0 else 'above'} {centre:.4f} V, and does not flip "
                                  f"within the widest range")
            reach = min(2 * reach, widest)

    # CUTS
    # Every column has read 0 at the low end and 1 at the high end by now. A column that reads
    # 0 above a level it read as 1 has a negative width and needs no more reads.
    cells = set()
    for column in range(COLUMNS):
        below = max(read.forced for read in reads if read.bits[column] == 0)
        above = min(read.forced for read in reads if read.bits[column] == 1)
        if above - below > resolution + slack:
            cells.add((below, above))
    if not cells:
        return None
    below, above = min(cells, key=lambda cell: (cell[0] - cell[1], cell[0]))
    steps = math.ceil((above - below - slack) / resolution)
    return level_or_limit(below + steps // 2 * resolution)
