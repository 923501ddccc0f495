import math
import os
import sys
from pathlib import Path

from . import cycle, deck, ngspice
from .cycle import Access

# Two bytes written to two rows of an array that holds 0, then read back, at the typical corner.
WRITES = [(3, 0xA5), (9, 0x3C)]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
RAIL_FRACTION = 0.2  # Q within 20% of VDDL of a rail counts as decided


def byte_from_levels(levels, vddl):
    """The byte that eight Q levels spell, Q0 the lowest bit. A level away from both rails fails."""
    if len(levels) != 8:
        raise ValueError(f"a byte takes eight Q levels, got {len(levels)}")
    byte = 0
    for column, level in enumerate(levels):
        if not math.isfinite(level):
            raise ValueError(f"Q{column} is {level}")
        if abs(level) <= RAIL_FRACTION * vddl:
            continue
        if abs(level - vddl) <= RAIL_FRACTION * vddl:
            byte |= 1 << column
            continue
        raise ValueError(f"Q{column} is {level:.3f} V, at neither rail of {vddl:g} V")
    return byte


def setup(folder, root):
    """Typical-corner models, the leaf cells and the ngspice start file, as signoff would give them."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / MODELS
    fecap = root / "build/osdi/fecap.osdi"
    if not models.is_dir() or not fecap.is_file():
        raise SystemExit(f"demo: needs {models} and {fecap} (make build)")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 25", ".param vdd=3.3", ".param vddl=1.2", ""]))
    (folder / "cells.spice").write_text("".join((root / "circuits" / f"{leaf}.spice").read_text() for leaf in deck.LEAVES))
    osdi = [pdk / OSDI / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("".join(["set num_threads=1\n", "set ng_nomodcheck\n"]
                                               + [f"osdi {path}\n" for path in osdi + [fecap]]))
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")


def cycle_line(index, access, figures, vddl):
    """The line printed as cycle index ends, and whether its byte was read wrong."""
    if access.kind == "write":
        return f"write row {access.row:2d}: 0x{access.data:02X}", False
    try:
        byte = byte_from_levels([figures[f"q{index}_{column}"] for column in range(8)], vddl)
    except (KeyError, ValueError) as error:
        return f"read  row {access.row:2d}: {error}  WRONG", True
    wrong = byte != access.data
    return f"read  row {access.row:2d}: 0x{byte:02X}{'  WRONG' if wrong else ''}", wrong


def main():
    folder = deck.ROOT / "build/demo"
    setup(folder, deck.ROOT)
    accesses = [Access("write", row, byte) for row, byte in WRITES] + [Access("read", row, byte) for row, byte in WRITES]
    waves = cycle.stimulus(accesses)
    lines = deck.command_header("NYACS demo: two bytes written and read back at tt")
    lines += deck.macro(waves, [cycle.row_word(0)] * 16)
    lines += deck.tran(len(accesses) * cycle.PERIOD_NS)

    # CYCLE BY CYCLE
    # The transient stops at the end of each cycle, echoes that cycle's Q levels and resumes, so a
    # line can be printed for every cycle while the rest still runs.
    lines += ["", ".control", "save v(vddl) " + " ".join(f"v(q{column})" for column in range(8))]
    expect = ["vddl_level"]
    for index, access in enumerate(accesses):
        if index < len(accesses) - 1:
            lines.append(f"stop when time > {(index + 1) * cycle.PERIOD_NS:g}n")
        lines.append("run" if index == 0 else "resume")
        if index == 0:
            lines += ["meas tran vddl_level find v(vddl) at=1n", 'echo "vddl_level = $&vddl_level"']
        if access.kind == "read":
            at = index * cycle.PERIOD_NS + cycle.SAMPLE_NS
            for column in range(8):
                name = f"q{index}_{column}"
                lines += [f"meas tran {name} find v(q{column}) at={at:g}n", f'echo "{name} = $&{name}"']
                expect.append(name)
        lines += [f'echo "cycle_done = {index}"', "delete all"]
    lines += [".endc", ".end"]

    figures, done, wrong = {}, [], 0

    def show(line):
        nonlocal wrong
        match = ngspice.FIGURE.match(line.strip())
        if not match:
            return
        if match[1] != "cycle_done":
            try:
                figures[match[1]] = float(match[2])
            except ValueError:  # ngspice.run names the garbled figure once the run ends
                figures[match[1]] = math.nan
            return
        index = int(match[2])
        text, failed = cycle_line(index, accesses[index], figures, figures.get("vddl_level", math.nan))
        print(text, flush=True)
        done.append(index)
        wrong += failed

    ngspice.run(lines, folder, "demo", expect, on_line=show)
    if len(done) != len(accesses):
        sys.exit(f"demo: {len(done)} of {len(accesses)} cycles reported")
    if wrong:
        sys.exit(f"demo: {wrong} of {len(WRITES)} bytes read wrong")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"demo: {error}")
