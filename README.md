# NYACS

NYACS is a hard macro for IHP SG13G2 that stores 16 rows of 8 bits in 1T1C ferroelectric cells. It
holds the data log of a passive RFID sensor tag, where the supply is harvested and every read must
be right the first time. A reference column pair shares every wordline and plateline with the data
cells, so the reference cells fatigue with their row. RBL always holds a 1 and RBLB a 0.

Reads use current steering. After the plate step the reference pair is shorted to make Vref, one
V-to-I converter turns Vref into a current, and a PMOS cascode mirror copies it to the eight column
sense amplifiers. Each column converts its own bitline to a current and compares the two at its
sense node. A cross-coupled latch resolves the node, holds Q for the logic and writes the data back.
A 4-bit trim per column cancels the sense path's offset.

```
 A[3:0] PRE WLE PLE REFS SEN LEN WB WE OVREF OVEXT   D[7:0]   T[7:0][3:0]        1.2 V
   |          level_shifter x 54, held inactive by vddl_ok        |
   v                                                   |          |
 +-------------+  WL[15:0]  +------------------------------------------+
 | row_decoder |----------->| fe_array 16 x (8 data + RBL + RBLB)      |
 | WL, PL      |  PL[15:0]  | fe_cell: sg13_hv_nmos and fecap          |
 +-------------+----------->+------------------------------------------+
                              BL[7:0]       RBL  RBLB       OVB <- VOVR (ovr_switch)
                                |             \   /  ref_io short on REFS
                 +--------------v--------------v-v--------------------------+
                 | bl_io x 10, ov_ctrl                                       |
                 | sense_core: col_vi x 8, ref_vi, trim_dac x 8, trim bias   |
                 +--------------+-------------------------------------------+
                                | SENP[7:0]
                 +--------------v-------------------------------+
                 | sense_latch x 8: latch, write, hold latch    |--> Q[7:0] 1.2 V
                 +----------------------------------------------+
```

## Results

RESULTS_TABLE

Every figure above comes from a simulation of the transistor schematic. No layout is drawn yet, so
no figure is from an extracted netlist, and no model exists yet.

## Pins

| pin | level | function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog and array supply |
| VDDL | 1.08 to 1.32 V | logic supply of the pins |
| VSS | 0 V | ground |
| A[3:0] | VDDL | row address, set at the start of a cycle |
| PRE | VDDL | bitline discharge and latch precharge |
| WLE, PLE | VDDL | wordline and plateline enables of the addressed row |
| REFS | VDDL | shorts RBL and RBLB to make Vref |
| SEN | VDDL | turns the converters and trim DACs on |
| LEN | VDDL | latch enable, loads the output hold latch |
| WB | VDDL | writeback of the latched data to the bitlines |
| WE | VDDL | forces the latches from D in a write |
| OVREF | VDDL | joins all ten bitlines inside the REFS window (trim read) |
| OVEXT | VDDL | forces the eight data bitlines from VOVR before REFS (threshold test) |
| D[7:0] | VDDL | write data |
| T*c*_*b* | VDDL | trim code of column *c*, bit *b*, code 1000 is mid-scale |
| Q[7:0] | VDDL | read data, held from one LEN to the next |
| VOVR | 0 to 2 V | forcing level of the threshold test |

## Cycle

One access takes a 100 ns cycle. Times are from the start of the cycle, and the strobes come from
the logic at 1.2 V.

| t (ns) | read | write | trim read | threshold test read |
|---|---|---|---|---|
| 0 | PRE on, address set | same | same | same |
| 8 | PRE off, WLE on | same | same | same |
| 10 | PLE on | same | same | same, OVEXT on |
| 17 | | | | OVEXT off |
| 18 | REFS on | same | REFS and OVREF on | REFS on |
| 20 | SEN on | WE on | SEN on | SEN on |
| 26 | LEN on, Q valid | LEN on | LEN on | LEN on |
| 32 | SEN, REFS off, WB on | WE, REFS off, WB on | SEN, REFS, OVREF off, WB on | as read |
| 55 | PLE off | same | same | same |
| 75 | WB, LEN off, PRE on | same | same | same |
| 85 | WLE off | same | same | same |

VDDL must stay up for the rest of a cycle once WLE is asserted.

## Running it

The project needs ngspice 45, OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest
and numpy, and the sign-off command `signoff`, which runs the benches at every corner and judges
each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make demo` | compiles the ferroelectric model and runs the four patterns at the typical corner |
| `make test` | compiles, runs the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make benches` | writes the generated benches in `benches/` again |
| `make untrim` | the untrimmed patterns at every corner, too long for CI |
| `make gmid` | writes the gm/ID tables in `doc/gmid/` again |

CI (`.ci/run`) installs the Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, and the ferroelectric model in Verilog-A |
| `benches/` | ngspice benches; `benches/blocks/` holds block benches outside sign-off |
| `nyacs/` | stimulus, deck writer, threshold extractor and the command benches |
| `scripts/` | bench and table generators, the standalone simulation wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, CPU time, gm/ID tables |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
