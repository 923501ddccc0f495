"""Strobe timing of one NYACS access and the 1.2 V stimulus for a run of accesses."""

from dataclasses import dataclass, field

# 10.05 MHz: the rate measured from the PRE edges stays above 10 MHz whatever their interpolation error.
PERIOD_NS = 99.5
EDGE_NS = 0.5
DRIVER_OHMS = 500  # the tester's source on VOVR
ROWS, COLUMNS = 16, 8

STROBES = ["PRE", "CLAMP", "WLE", "PLE", "REFS", "SEN", "LEN", "WB", "WE", "OVREF", "OVEXT"]
ADDRESS = [f"A{bit}" for bit in range(4)]
DATA = [f"D{column}" for column in range(8)]
TRIM = [f"T{column}_{bit}" for column in range(8) for bit in range(4)]
OUTPUTS = [f"Q{column}" for column in range(8)]
PORTS = ["VDDA", "VDDL", "VSS"] + ADDRESS + STROBES + DATA + TRIM + OUTPUTS + ["VOVR"]

# on and off times within a cycle, in ns
WINDOWS = {
    "WLE": (8, 85),
    "PLE": (10, 60),
    "REFS": (18, 37),
    "LEN": (31, 74),  # falls before PRE rises, so the latch lets go before its precharge
    "WB": (37, 75),
}
SENSE = (20, 37)
WRITE = (28, 37)  # after CLAMP lets go of the latch nodes
OVERWRITE_REFERENCE = (12, 17.5)  # with REFS, so the cells settle at the joined level; released 2.5 ns before SEN
FORCE = (10, 17)
PRECHARGE_END = 8
PRECHARGE_START = 75
RELEASE_NS = 28  # CLAMP falls: the sense nodes integrate the settled currents until LEN
SAMPLE_NS = 97  # Q is sampled at the end of the cycle, after PRE, as the logic samples it
TAKEN_NS = 19.9  # the converter gates join the lines at SEN, so line levels are read just before


def check_row(row):
    if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < ROWS:
        raise ValueError(f"row {row!r} outside 0..{ROWS - 1}")
    return row


def check_codes(codes):
    """The trim codes, one a column, each 0..15."""
    codes = list(codes)
    if len(codes) != COLUMNS or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 16
                                    for code in codes):
        raise ValueError(f"trim codes must be {COLUMNS} values 0..15, got {codes}")
    return codes


@dataclass
class Access:
    kind: str  # read, write, trim, threshold
    row: int
    data: int = 0  # written byte, or byte expected by a read
    check: bool = True

    def __post_init__(self):
        if self.kind not in ("read", "write", "trim", "threshold"):
            raise ValueError(f"unknown access kind {self.kind!r}")
        check_row(self.row)
        if not 0 <= self.data < 256:
            raise ValueError(f"data {self.data} outside one byte")


@dataclass
class Waves:
    """Piecewise-linear levels (0 or 1, in units of VDDL) for every 1.2 V input."""

    points: dict = field(default_factory=dict)

    def level(self, name, time_ns, value):
        trace = self.points.setdefault(name, [(0.0, value)])
        last_time, last_value = trace[-1]
        if value == last_value:
            return
        if len(trace) == 1 and time_ns <= 0:
            trace[0] = (0.0, value)
            return
        if time_ns < last_time + EDGE_NS:
            raise ValueError(f"{name} switches again at {time_ns} ns, before its edge at {last_time} ns ends")
        trace.append((time_ns, last_value))
        trace.append((time_ns + EDGE_NS, value))

    def pwl(self, name, high="{vddl}", low="0"):
        trace = self.points.get(name, [(0.0, 0)])
        words = []
        for time_ns, value in trace:
            words.append(f"{time_ns:g}n {high if value else low}")
        return "pwl(" + " ".join(words) + ")"


def stimulus(accesses, trim_codes=None, start_ns=0.0):
    """Levels of every 1.2 V input for the accesses, one a cycle (None for an idle one), from start_ns."""
    codes = check_codes(trim_codes if trim_codes is not None else [8] * 8)
    waves = Waves()
    for name in STROBES + ADDRESS + DATA:
        waves.points[name] = [(0.0, 0)]
    waves.points["PRE"] = [(0.0, 1)]
    waves.points["CLAMP"] = [(0.0, 1)]
    for column, code in enumerate(codes):
        for bit in range(4):
            waves.points[f"T{column}_{bit}"] = [(0.0, (code >> bit) & 1)]

    for index, access in enumerate(accesses):
        base = start_ns + index * PERIOD_NS
        if access is None:  # an idle cycle, PRE stays on
            continue
        for bit in range(4):
            waves.level(f"A{bit}", base, (access.row >> bit) & 1)
        if access.kind == "write":
            for column in range(8):
                waves.level(f"D{column}", base, (access.data >> column) & 1)
        waves.level("PRE", base + PRECHARGE_END, 0)
        waves.level("CLAMP", base + RELEASE_NS, 0)
        for name, (on, off) in WINDOWS.items():
            if access.kind == "trim" and name == "REFS":
                on = OVERWRITE_REFERENCE[0]
            waves.level(name, base + on, 1)
            waves.level(name, base + off, 0)
            # the decoded lines of the row, for benches that drive the array without its decoder
            if name in ("WLE", "PLE"):
                line = f"{name[:2]}{access.row}"
                waves.points.setdefault(line, [(0.0, 0)])
                waves.level(line, base + on, 1)
                waves.level(line, base + off, 0)
        if access.kind == "write":
            waves.level("WE", base + WRITE[0], 1)
            waves.level("WE", base + WRITE[1], 0)
        else:
            waves.level("SEN", base + SENSE[0], 1)
            waves.level("SEN", base + SENSE[1], 0)
        if access.kind == "trim":
            waves.level("OVREF", base + OVERWRITE_REFERENCE[0], 1)
            waves.level("OVREF", base + OVERWRITE_REFERENCE[1], 0)
        if access.kind == "threshold":
            waves.level("OVEXT", base + FORCE[0], 1)
            waves.level("OVEXT", base + FORCE[1], 0)
        waves.level("PRE", base + PRECHARGE_START, 1)
        waves.level("CLAMP", base + PRECHARGE_START, 1)
    return waves


def row_word(data, reference=True):
    """A row's stated cell word for the array: data bits 0..7, RBL holds 1 (bit 8), RBLB 0 (bit 9)."""
    return (data & 0xFF) | (256 if reference else 0)


CHECKERBOARD = [0x55 if row % 2 == 0 else 0xAA for row in range(16)]
PATTERNS = {
    "checkerboard": CHECKERBOARD,
    "inverse": [byte ^ 0xFF for byte in CHECKERBOARD],
    "ones": [0xFF] * 16,
    "zeros": [0x00] * 16,
}


def pattern_accesses(names=tuple(PATTERNS)):
    """Every pattern written to all 16 rows and read back."""
    accesses = []
    for name in names:
        rows = PATTERNS[name]
        accesses += [Access("write", row, rows[row]) for row in range(16)]
        accesses += [Access("read", row, rows[row]) for row in range(16)]
    return accesses
