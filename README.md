# NYACS

NYACS is a hard macro for IHP SG13G2 that stores 16 rows of 8 bits in 1T1C ferroelectric cells. It
holds the data log of a passive RFID sensor tag, where the supply is harvested and every read must
be right the first time. A reference column pair shares every wordline and plateline with the data
cells, so the reference cells fatigue with their row. RBL always holds a 1 and RBLB a 0.

Reads use current steering. After the plate step the reference pair is shorted to make Vref, one
V-to-I converter turns Vref into a current, and a PMOS cascode mirror copies it to the eight column
sense amplifiers. Each column converts its own bitline to a current and compares the two at its
sense node. The converter gates join their lines only at SEN, after the short, and rest near Vref
between reads, so the shorted pair lands on the midpoint. The mirror lines are pre-biased between
reads, and CLAMP holds each sense node and its twin at a replica of the PC level until the mirror
has settled, so the latch decides on settled currents from any start. A cross-coupled latch
resolves the node, holds Q for the logic and writes the data back. A 4-bit trim per column cancels
the sense path's offset.

```
 A[3:0] PRE CLAMP WLE PLE REFS SEN LEN WB WE OVREF OVEXT  D[7:0]  T[7:0][3:0]   1.2 V
   |   level_shifter x 23, trim_shifter x 32, held inactive by vddl_ok  |
   v                                                   |          |
 +-------------+  WL[15:0]  +------------------------------------------+
 | row_decoder |----------->| fe_array 16 x (8 data + RBL + RBLB)      |
 | WL, PL      |  PL[15:0]  | fe_cell: sg13_hv_nmos and fecap          |
 +-------------+----------->+------------------------------------------+
                              BL[7:0]       RBL  RBLB       OVB <- VOVR (ovr_switch)
                                |             \   /  ref_io short on REFS
                 +--------------v--------------v-v--------------------------+
                 | bl_io x 10, ov_ctrl                                       |
                 | sense_core: col_vi x 8, ref_vi, trim_dac x 8, trim bias,  |
                 | gate switches, pre-bias (NB)                              |
                 +--------------+-------------------------------------------+
                                | SENP[7:0]
                 +--------------v-------------------------------+
                 | sense_latch x 8, clamp_delay, hold_delay     |--> Q[7:0] 1.2 V
                 +----------------------------------------------+
```

## Getting started

The project needs:
- ngspice 45 and OpenVAF on the path
- the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, where `PDK_ROOT` is `/opt/pdk` when it is not set
- Python 3 with pip, from which `make` installs pytest and numpy (and matplotlib for `make plots`)
- the sign-off command `signoff` on the path, which runs the benches and judges each figure
  against the specification

Two commands cover the normal use, from the repository's root:

```
make demo    # writes two bytes at the typical corner and reads them back, one line a cycle
make test    # the Python tests, then signoff run on every configuration
```

`make demo` took 3.3 CPU-minutes (196 s of user and system time from `/usr/bin/time -v make
demo`, 3 min 17 s of wall time) on an 8-core machine whose load average stayed between 9.0 and 9.7
from other simulations. `make test` is the whole sign-off. The CI run of this design took 65.3 minutes on 8 cores, with
at least 497 CPU-minutes of ngspice (CPU time notes, section "The CI run of this design"). While
working, one bench can be run at one corner, with its run folders under `build/`:

```
signoff sim signoff/nyacs.toml access --corner tt
```

## Results

Figures from the CI run of this design (`bash .ci/run` on a clean clone, `signoff run` of
`signoff/nyacs.toml` on 8 cores), all on the transistor schematic. No layout is drawn yet, so no
figure is from an extracted netlist, and no model exists yet. The specification's limit is in the
second column. A row marked pending stands in `signoff/pending` with its reason.

| figure | limit | value | corners | status |
|---|---|---|---|---|
| four patterns, bits wrong | 0 | 0 of 512, at 10.05 MHz | tt | met |
| four patterns with trimmed codes, bits wrong | 0 | 0 of 512 at every corner, at 10.05 MHz | five corners | met |
| V1 - Vref, worst cell | at least 120 mV | 392.1 to 410.1 mV | five corners | met |
| Vref - V0, worst cell | at least 120 mV | 392.1 to 413.6 mV | five corners | met |
| threshold error after trim | at most 25 mV | 2.18 to 13.49 mV | 40 samples | met |
| threshold error before trim | printed | 3.17 to 32.65 mV | 40 samples | printed |
| Vref against the midpoint (own row) | within 5 mV | -1.37 to 2.38 mV | 40 samples | met |
| data bitline against VOVR at release (own row) | at most 5 mV | at most 0.01 mV | 40 samples | met |
| RBL spread over forced reads (own row) | at most 5 mV | at most 1.29 mV | 40 samples | met |
| threshold shift with the read's history (own row) | at most 2 mV | 0.34 mV (tt) and 0.57 mV (ss_cold) after a cold start at 0 V, 0.34 and -1.49 mV at VDDA, 0.34 and -0.46 mV after a read of the opposite data, on a 1 mV search step | tt, ss_cold | met |
| read access, WL rise to Q | at most 30 ns | 24.98 to 26.03 ns | five corners | met |
| VDDA current, continuous 10 MHz reads of all-ones rows, the data that draws the most, rows 0 and 15 in turn, so all four address bits flip before every read | at most 250 uA | 248.07 uA | tt | met |
| decoder lines at the wrong level (own row) | 0 | 0 | five corners | met |
| WL and PL while VDDL is absent (own row) | at most 0.3 V | 0.154 to 0.221 V | five corners | met |
| bits wrong after power-up and VDDL loss (own row) | 0 | 0 of 24 | five corners | met |
| ferroelectric loop, Pr (own row) | 9.5 to 10.5 uC/cm2 | 10.00 uC/cm2 | tt | met |
| ferroelectric loop, Vc (own row) | 0.76 to 0.84 V | 0.797 V | tt | met |
| model against transistors | at most 8 mV | | no model yet | pending |

The lines are read as the level-shifted SEN starts to rise, when the converter gates join them,
so V1, V0, Vref and the thresholds are the levels that the comparison takes.

The sense path decides on settled currents. The mirror lines are pre-biased, the sense nodes are
clamped to a replica of the PC level until the mirror has settled, and the converter gates join the
lines after the reference short. The output hold latch loads about 2 ns after LEN, once the latch
has resolved, so the last read no longer reaches a deciding node, and every one of the 40 threshold
samples now finishes with no crossed decision. The clamp replicas, NB and the copies' cascodes have
bias lines of their own. The pattern runs go in four parts of 32 cycles, each from the stated array
of the pattern before, side by side. The trim sources conduct from WB's fall to its next rise, so
SEN never kicks their shared gate line and no source feeds a latched sense node, and the copies'
supply nodes are held by a weak pull-up between reads, so SEN steps them by the same amount from
any start. Both outputs of each level shifter follow the inner node that falls with its pin, so a
shifted strobe that turns off passes half swing before one that turns on at the same pin time, and
no latch node drives a line. The threshold bench trims every sample to within 13.49 mV, the history
row is met at both of its corners, and the trimmed pattern runs read every bit right at all five
corners. These problems stay open, each described in `doc/design_notes.md`:
- The latch still fires from a common mode where its NMOS pair barely conducts (R4 in the design
  review). In a trim read on the ss process it read 1 with SENP 140 mV above DATA at LEN, and in the
  CI run 71 of the 672 threshold-bench reads and 2 of the 88 history reads stopped with "timestep
  too small" on the damped trapezoidal rule and ran again with tighter integration. The access, margin, power-up and trim-read decks run
  on a 0.15 ns step limit, on which they got through latch firings that stalled them on 0.3 ns.
- In the macro the level-shifted CLAMP and LEN cross half swing 2.84 ns apart at ss_cold (a single
  run of the power-up deck, schematic), against the 3 ns of the slice bench, whose strobes have no
  level shifter.

A variant with the steered sense path of the plan, the overwrite select with its coupling bench and
a one-process threshold bench was built and run but did not land. A whole CI run of it trimmed every
threshold sample that finished to within 14.82 mV, 7.45 mV at ss_cold (schematic), but failed on
rows that are met here (design notes, "The steered sense path, which did not land").

The read at the worst margin corner and the 40 threshold samples, drawn by `make sense-plots`
(schematic). The bitlines come from the margin bench and the thresholds from the threshold bench,
both of the CI run in the table above, drawn from its folder. The next `make test` leaves the
folder for its own run.

![Bitlines of a read at ss_cold](doc/read_bitlines.png)

![Trimmed and untrimmed thresholds of the 40 samples](doc/thresholds.png)

The Sawyer-Tower loop of the ferroelectric model (10 nF, 1 kHz, 3 V) is drawn by `make plots`:

![Sawyer-Tower loop](doc/fe_loop.png)


## Pins

| pin | level | function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog and array supply |
| VDDL | 1.08 to 1.32 V | logic supply of the pins |
| VSS | 0 V | ground |
| A[3:0] | VDDL | row address, set at the start of a cycle |
| PRE | VDDL | bitline discharge |
| CLAMP | VDDL | holds the sense nodes at the clamp level, from the discharge until the mirror has settled |
| WLE, PLE | VDDL | wordline and plateline enables of the addressed row |
| REFS | VDDL | shorts RBL and RBLB to make Vref |
| SEN | VDDL | joins the converter gates to their lines and turns the converters and trim DACs on |
| LEN | VDDL | latch enable, and the output hold latch loads about 2 ns later |
| WB | VDDL | writeback of the latched data to the bitlines |
| WE | VDDL | forces the latches from D in a write |
| OVREF | VDDL | joins all ten bitlines inside the REFS window and lets go before SEN (trim read) |
| OVEXT | VDDL | forces the eight data bitlines from VOVR before REFS (threshold test) |
| D[7:0] | VDDL | write data |
| T*c*_*b* | VDDL | trim code of column *c*, bit *b*, code 1000 is mid-scale |
| Q[7:0] | VDDL | read data, held from one LEN to the next |
| VOVR | 0 to 2 V | forcing level of the threshold test |

## Cycle

One access takes one cycle of 10 MHz or faster. The benches run 99.5 ns cycles (10.05 MHz), so the
rate measured from the PRE edges stays above 10 MHz. Times are from the start of the cycle, and the
strobes come from the logic at 1.2 V.

| t (ns) | read | write | trim read | threshold test read |
|---|---|---|---|---|
| 0 | PRE and CLAMP on, address and D set | same | same | same |
| 8 | PRE off, WLE on | same | same | same |
| 10 | PLE on | same | same | same, OVEXT on |
| 12 | | | REFS and OVREF on | |
| 17 | | | | OVEXT off |
| 17.5 | | | OVREF off | |
| 18 | REFS on | same | | REFS on |
| 20 | SEN on | | SEN on | SEN on |
| 28 | CLAMP off | same, WE on | CLAMP off | CLAMP off |
| 31 | LEN on, Q valid from about 35 | LEN on | LEN on | LEN on |
| 37 | SEN, REFS off, WB on | WE, REFS off, WB on | as read | as read |
| 60 | PLE off | same | same | same |
| 74 | LEN off | same | same | same |
| 75 | WB off, PRE and CLAMP on | same | same | same |
| 85 | WLE off | same | same | same |

VDDL must stay up for the rest of a cycle once WLE is asserted. Q is held from one LEN to the next,
so the logic can sample it at the end of the cycle, after PRE has risen.

After power-up the first access must wait two idle cycles (199 ns) with PRE and CLAMP on, so the
sense path's bias lines settle before the first SEN.

While VDDL is below the falling trip of `vddl_ok` (0.63 to 0.78 V), every level shifter is held
inactive. After VDDL returns, OK is at 90% of VDDA within 26 ns of the start of a 20 ns VDDL ramp
at every corner, and an access may start 16 ns after VDDL is back at its level, as the power-up
bench does. Below 0.82 V at tt, 0.90 V at ss_cold and sf_cold and 0.69 to 0.72 V at the fast
corners a level shifter no longer follows its pin, so between that level and the falling trip it
holds the state of its last idle cycle. A VDDL loss must therefore come in an idle cycle, as the
rule above requires. These figures are from the `vddl_ok` and level shifter block benches at the
five corners (single runs, schematic).

## Running it

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the run ends `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, compiles the ferroelectric model, writes two bytes and reads them back at the typical corner, and prints a line a cycle |
| `make test` | installs the Python packages, compiles, runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | installs matplotlib as well, runs the ferroelectric loop bench and draws its loop |
| `make benches` | writes the generated benches in `benches/` again |
| `make untrim` | the untrimmed patterns at every corner, too long for CI |
| `make corners` | the access, decoder, power-up and block benches at the crossed corners of `doc/corners.md`, outside CI, one at a time unless `CORNERS_JOBS` says more |
| `make gmid` | writes the gm/ID tables in `doc/gmid/` again |
| `make sense-plots` | after `make test`, draws the bitlines of the worst margin corner and the 40 threshold samples from its run |
| `make steps` | the access bench on 0.3 and 0.5 ns step limits against its own 0.15 ns, every corner, outside CI |

CI (`.ci/run`) installs the Python packages and runs `make test`. The untrimmed patterns at every
corner (a stretch row) are left to `make untrim` because they would add about four CPU-hours to
CI, and `make untrim` has not been run yet.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the ferroelectric model in Verilog-A |
| `benches/` | ngspice benches; `benches/blocks/` holds block benches outside sign-off |
| `nyacs/` | stimulus, deck writer, threshold extractor and the command benches |
| `scripts/` | bench and table generators, the standalone simulation wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, CPU time, gm/ID tables |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
