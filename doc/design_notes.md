# Design notes

Each entry is a failure met while designing NYACS, with its cause and the fix now in the design.

## Top level shorted its own level shifters
The first top netlist named the level-shifted strobes after their pins (`WLE` in, `wle` out).
ngspice folds case, so each level shifter's input and output were one node and no write reached
the array. Every VDDA-level net at the top now ends in `_hv`.

## Operating point failed on the held bias lines
The first sense core opened its diode connections while SEN was low, so PG, PC and TG held the
last read's levels on their own capacitance. In DC these nodes were undefined, gmin and source
stepping failed, and the whole macro's run stopped with "Transient op failed". Every bench now sets
`rshunt=1e12`, 1 Tohm from each node to ground, which settles the operating point and draws under
4 pA at 3.6 V. The lines are now pre-biased (see below), and rshunt stays for the other nodes that
only switches define while a strobe is low.

## A failed measure left a zero error count
The pattern check adds one to the error count for each wrong bit. When the run itself failed, every
measure failed, the count stayed at its initial zero and the deck printed `errors = 0`. The count of
bits read now adds one only for a measure that returned a value, so a failed run shows fewer than
512 bits read and fails its row.

## Trapezoidal integration stalled on an address pin
With `method=trap` the macro stopped at 79.8 ns with "timestep too small" on the A0 pin node. The
benches use `method=gear`, which ran the same cycles.

## Q changed between loads
The output hold latch had one LEN switch under both of its pull-down stacks. While LEN was low that
tail floated, and during PRE both SENP and DATA sit at the precharge level, so both stacks
conducted and joined the two nodes of the LV latch through it. Q flipped at random between 75 ns
and the next LEN, and a sample after PRE would have read a wrong bit. Each side now has its own
LEN switch next to the LV node.

## Column threshold followed the bias lines, not the currents
The first sense path decided on the first 6 ns of SEN while PG, PC and TG were still settling from
wherever the last read, or the operating point, had left them. In a slice read at tt, PG sat at
0.015 V when SEN rose, SENP reached 3.2 V within 1 ns and was still 3.0 V at LEN, and every column
flipped 100 to 230 mV above the midpoint. With PG, PC and TG preset the same read gave a 1 down to
55 mV below Vref. We now hold the three lines near their read levels between reads with replica
units on NB, a resistor-fed half converter unit, and clamp SENP and DATA to a replica of the PC
level (CLAMP) until the mirror has settled. The decision integrates only the settled currents
from the release at 28 ns to LEN at 31 ns.

## Trim read had no flip in the search range
The first threshold search covered 64 mV each side of the midpoint and failed with "reads give only
zeros" because the flip lay far outside it. The search now doubles its range on the side where a
column has not flipped, up to 0.5 V, so an offset of any size is measured and printed.

## Reference pair took twice the short-switch injection
RBL and RBLB carry the same `bl_io` as the data lines, and with the half-size short-switch dummy of
that stack enabled on them, each reference line took its half of the real switch plus a dummy,
twice what a data line takes. Vref sat about 14 mV low in a slice run. The dummies of the two
reference lines are now held off at the top level, and the array trims their wire estimate to
28.35 fF so the reference lines match the data lines in capacitance.

## Vref sat above the midpoint
The converter gate on each line is about 7.6 fF at 0.5 V and 18.4 fF at 1.5 V, so the shorted
reference pair shared its charge nonlinearly and landed above (V1+V0)/2. The SEN edge then kicked
the reference pair more than the data lines, because the reference converters' drains stepped to
PC and a column's to SENP. A slice read at tt put RBL 7 mV above the midpoint before SEN and
26.7 mV above it at LEN. The converter gates now join their lines only at SEN, through one switch
on every line, and rest at NB between reads. A 12.6 fF MIM capacitor on every line takes the
gate's place, so V1 stays below the access device's pass limit at ss_cold. A read at tt now puts
Vref 0.66 mV above the midpoint, and 0.06 mV below it at ss_cold, with the lines taken as the
converters join them.

## Decks overrode the corner's temperature
The generated decks carried `.temp 25` after signoff's own, so every corner ran at 25 C and signoff
refused the runs. The plain decks now set no temperature. The trim reads of the command benches
still set 25 C on purpose, and print the temperature the simulator used.

## Level shifter pins stalled the simulator at sf_cold
At sf_cold the margin bench stopped with "timestep too small, trouble with node a0", and the power-up
bench did the same at tt while VDDL ramped. The level shifter's complement input is a common-gate
device with its source on the pin, so the pin node carries latch current and, with no capacitance
of its own, made the step control fail. The top level now has the estimated wire of every 1.2 V pin
(20 fF, about 100 um from the macro edge), and the benches drive each pin from an inverter on VDDL
as the logic would. The same deck then ran to the end at sf_cold.
The pin wire alone did not cure it, and the same stall came back at ss_cold and in the power-up
bench. The common-gate input was then replaced by an HV NMOS on the complement made by an LV
inverter on VDDL, which keeps every pin a gate-only load.

## Gear integration stalled as the latches fired
With `method=gear` the trimmed pattern run at sf_cold stopped at 127.7 ns, just after LEN of its
second cycle, and the sense slice stalled the same way at tt, both with "timestep too small". The
node named in the message was always a quiet pin (a0 or pre), so the report points at the step
control rather than at a circuit fault. Second-order gear with reltol 1e-4 ran through but took
about 2.5 times as long. The benches now use `method=trap`, which ran the same sf_cold cycles in
about 40% of gear's time, and a slice read that still stalls is run again with second-order gear
at reltol 1e-4, then trap at 1e-4, and counted in `reads_run_again`. The stalls that remained at
sf_cold came from steps across a latch firing (see below).

## The measured clock rate sat on the limit
A 100 ns cycle gives a PRE period of exactly 100 ns, so the measured rate falls on either side of
10 MHz with the interpolation error of the edges. The benches run a 99.5 ns cycle (10.05 MHz), and
the rate is measured over 100 PRE periods.

## Threshold samples stopped on a crossed decision
In the first CI run 12 of the 40 threshold samples stopped because one column read 0 at a bitline
0.1 to 2 mV above one it had read as 1. The extractor refused any column whose decisions were not
monotonic, which is right for a swapped polarity but too strict for a crossing this close to the
flip. It now takes a crossing no wider than 2 mV at its middle, and the bench prints how many
columns it took so (`crossed_columns`). A wider crossing and a swapped polarity still fail.

## Wrong bits after VDDL returns
The power-up bench reads row 1, then row 0, from 16 ns after VDDL is back. In the CI run of the
design before this repair, WL and PL stayed at or below 0.21 V while VDDL was absent at four corners,
the reads after VDDL returned gave 4 (ff_hot, fs_hot) and 8 (sf_cold, ss_cold) wrong bits, and the
run at tt stopped at 828 ns. The same bench on the hold-delay variant, which did not land and had
the same vddl_ok and level shifters, read 8 wrong bits at ss_cold and 4 at ff_hot, sf_cold and
fs_hot, ran through at tt with every bit right, and its saved waveforms at ss_cold show why. OK, the
output of vddl_ok, was 0.52 V at 790 ns, 1.0 V at 800 ns and 2.0 V at 830 ns, so the first read ran
while every level shifter was half enabled. In that read RBL reached 1.84 V and BL0 1.37 V for a
stored 0, against 1.2 V for a single 1, so two rows were selected at once, and the sense nodes sat at
0.3 V in place of 0.7 V during the clamp. The writeback then left wrong data in both rows, and the
read of row 0 that followed was wrong too. On a bench of its own, OK crossed half of VDDA 58 to 93 ns
after VDDL reached half its level, because its weak pull-up (0.3 um / 2 um) charged the 540 fF of
level shifter gates.

Two attempts did not land:
- The weak stage drove an internal node, two inverters drove OK, and a 30 fF MIM capacitor from its
  sense node to VDDA held that stage off during a VDDA ramp. OK then rose within 11 ns of VDDL and
  stayed at or below 0.025 V during 10 ns and 20 ns VDDA ramps at the five corners, but it chattered
  for about 2 ns at both trip points on the block bench's slow VDDL ramp, and the current with VDDL
  absent rose from 0.07 uA to 1.08 uA.
- A second version kept the hysteresis node defined while OK was high. gmin stepping had left that
  node to its shunt, and OK jumped as the shunt fell (saved node levels at tt). With it the margin
  deck found its operating point at every corner and the power-up rows were met at every corner,
  but operating-point runs of the access and trim read decks at ff_hot failed all stepping methods.

While designing the present circuit, variants with a Schmitt trigger or inverters after the sense
node let OK rise to VDDA during 20 ns and 5 ns VDDA ramps, and to 0.9 to 1.5 V during a 1 us ramp,
with VDDL at 0 V. The saved waveforms of a 20 ns ramp at tt show the sense node LOW at about 0.3 V
while VDDA rose to 3.3 V, so the stage after it saw a present VDDL. With the long load (0.3 um /
30 um, gate on VSS) left out of that run, LOW followed VDDA to 2.06 V by 15 ns. That load's channel
sits between LOW and a gate on VSS, so it holds LOW near ground on a fast ramp, and on a 1 us ramp
LOW stayed below 0.3 V until VDDA passed about 1.3 V. The landed circuit has the same load, and its
weak output stage into 540 fF kept OK at or below 0.52 V on the same ramps.

The present vddl_ok therefore has these parts:
- The loads are short units (0.3 um / 3 um) biased from PB, a PMOS diode on a long NMOS sink with its
  gate on VDDA. PB follows VDDA, so the loads couple LOW upwards, and a 6 fF MIM capacitor from LOW to
  VDDA keeps it there on a 5 ns ramp.
- Two more units load LOW while OKI is low, which sets 0.10 to 0.14 V of hysteresis. OKI, the output of
  the old weak stage, now drives only gates, so it switches once and the buffer cannot kick it back.
- A skewed inverter and a 4 um PMOS output stage drive the 540 fF of OK gates.

On the block bench at the five corners (single runs, schematic), OK crosses half of VDDA 9.8 to
14.3 ns after VDDL reaches half its level, reaches 90% within 20.9 to 25.8 ns of the start of
VDDL's 20 ns ramp, and switches once each way on the slow ramp. The trips are 0.76 to 0.89 V rising
and 0.63 to 0.78 V falling, close to the old 0.74 to 0.89 V and 0.60 to 0.76 V. OK stays at or below
9 mV during 1 us, 20 ns and 5 ns VDDA ramps with VDDL at 0 V, where the old circuit reached 0.52 V.
The static current from VDDA is 1.7 to 3.3 uA with VDDL present and 0.85 to 1.6 uA without it,
against 0.6 to 1.5 uA and nearly zero before, because the bias branch runs whenever VDDA is up.
Trim reads at ff_hot and ss_cold (their own decks, single runs) and the access bench at ff_hot found
their operating points.

With this circuit the power-up bench read every bit right at tt, ss_cold, ff_hot and fs_hot on its
0.3 ns step limit, and stopped at sf_cold at 431.25 ns with "timestep too small" in the first read
after power-up, which the old OK had let run half enabled. We ran that deck again with column 0's
latch saved. CLAMP falls from 427.2 to 429.5 ns, SENP0 and DATA0 then sit at 0.09 and 0.35 V
(a clear 1), and as LEN rises from 0.44 to 0.97 V the latch's NMOS tail node falls from 0.68 to
0.06 V in one 0.3 ns step, where the step collapses. That is the latch firing from a low common mode, the open fault R4
(see "Stalls as the latches fire"). The power-up deck now runs on the 0.15 ns step limit of the
access and margin decks, on which it read every bit right at sf_cold, and in the CI run of this
design the power-up rows were met at all five corners (0 of 24 bits wrong, WL and PL at most
0.220 V while VDDL is absent).

## The threshold followed the last read
The threshold after a read decided as 0 sat 10.9 mV (tt) and 17.1 mV (ss_cold) below the threshold
after a read decided as 1 (history bench). The saved waveforms of a read after a read of each kind
showed the sense nodes, the clamp level and the bias lines within 6 mV of each other before CLAMP let
go, and the hold latch in opposite states. Its input switches closed at LEN, so the side that the
last Q had left high charged the drain of its input device, whose gate is a sense node, while the
latch was still deciding. With an ideal source closing those switches 3 ns after LEN the shift fell
to 0.17 mV at tt, and with the same source closing them at LEN it stayed at 12.9 mV.

The switches now close at LENH, from a leaf of its own (hold_delay):
- A starved inverter (NMOS 0.5 um by 2.5 um into a 12.6 fF MIM capacitor) delays the rise. On the
  leaf alone with its load, LENH rises 1.62 (sf_cold), 1.95 (ff_hot), 1.99 (tt), 2.11 (ss_cold) and
  2.54 ns (fs_hot) after LEN and falls 0.18 to 0.25 ns after it.
- KEEP holds the node below each switch at ground through a 0.5 um keeper until LENH, so both input
  devices load their sense nodes alike and that node cannot float. In the hold-delay variant, which
  did not land, that node had no keeper and floated 0.12 to 0.26 V below ground as the sense node
  fell.
- LENH and KEEP come from two NOR gates, each of which waits for the other's output two inverters
  on, so a switch never closes while its keeper is on. They are 0.08 to 0.23 ns apart at both edges.

In the first version LENH fell 0.75 ns after LEN, and in a read at tt (access bench) HN dipped from
1.2 V to 1.03 V as CLAMP began to move the sense nodes while LENH was still at 1.8 V. The reset
device of the slow node was widened from 1 um to 4 um and the NOR's pull-down from 1 um to 3 um.

We saved SENP, DATA, the hold latch nodes, LENH, KEEP and the slow node in the access bench at tt
(second read, columns 0 and 1, schematic). The level-shifted LEN crosses half supply at 32.14 ns,
and SENP and DATA are at the rails by 32.8 ns. KEEP falls at 33.97 ns, LENH rises at 34.40 ns, and
Q crosses half supply at 34.45 to 34.73 ns. SN and SP stay within 10 mV of ground while the latch
decides. They dip to -0.08 V and -0.10 V at 34.1 ns, between KEEP and LENH, through the keeper's own
overlap, after the decision. At the end of the cycle LENH is below 20 mV by 75.75 ns, before the
level-shifted CLAMP starts to rise at about 76 ns. In threshold reads near the flip at ss_cold
(history bench), after a read decided as 1 and as 0, the latch had resolved by 32.5 ns, about 1 ns
before LENH, and SN and SP stayed within 20 mV of ground until LENH in both histories. The clamp
level before the release sat 13 mV higher after a read decided as 0 (0.683 V against 0.670 V).

Single signoff sim runs (schematic) gave these figures:

| bench | corner | figure | value |
|---|---|---|---|
| history | tt | after_zeros_shift_mv | 0.19 mV |
| history | ss_cold | after_zeros_shift_mv | -1.84 mV |
| access | tt | t_access_ns, errors | 25.44 ns, 0 |
| access | ss_cold | t_access_ns, errors | 25.88 ns, 0 |
| access | ff_hot | t_access_ns, errors | 25.36 ns, 0 |
| access | sf_cold | t_access_ns, errors | 25.08 ns, 0 |
| access | fs_hot | t_access_ns, errors | 26.14 ns, 0 |

The design before the delay gave 23.19 to 23.58 ns in the same runs, so access grows by 1.85 ns
(sf_cold) to 2.82 ns (fs_hot). The cold starts of the history bench still miss the row, at 8.33 and
7.32 mV (tt) and 3.33 and -12.67 mV (ss_cold), see "Cold starts of the bias lines". Three of 43
slice reads at tt and one of 41 at ss_cold stalled and were run again, all in the cold starts. The
three at tt stopped at 31.21 ns, as the latches began to fire with LEN at 0.89 V, while KEEP still
held SN and SP within 2 mV of ground. The one at ss_cold stopped at 5.29 ns, with the bias lines
starting from VDDA. The access bench at sf_cold read every bit right with a 0.15 ns step limit
(25.10 ns) and with the deck's 0.3 ns (25.08 ns), but with 0.5 ns it stopped with "timestep too
small" at 32.86 ns in its first read. There the level-shifted LEN had reached only 0.49 V and the
hold latch nodes sat at ground. The design before the delay read 8 bits wrong in the same deck with
0.5 ns and did not stop. So the decision still depends on the step (see "Stalls as the latches
fire").

## The clamp replicas pulled NB down
The eight clamp replicas took their gate from NB. We drove the column block as the sense slice
drives it, with one idle cycle and then three reads of row 0 at tt (block deck, schematic), and
saved NB, M, PG, PC and TG. As CLAMP rose at 75 ns the replicas formed their channels, and NB fell
from 0.979 V to 0.821 V within 0.5 ns. Its 3.6 uA resistor feed brought it back at about 2 mV/ns,
so at 19.9 ns of the next read it was still 31 mV below its level after an idle cycle. PC and M
follow NB about three times as far through their replicas, and PG, PC, TG and M sat -46, -85, -12
and -82 mV from the first read's levels. NB also rose as CLAMP fell, and was still at 1.12 V 8.5 ns
later.

The clamp replicas now have their own bias NC, a diode of two converter units fed with 14 uA, and
NB is one unit fed with 7 uA, at the same current density, so M stays on the PC level (0.890 V
against 0.889 V at tt). NB carries a 0.3 pF MIM capacitor. A larger one only slows its recovery from
the charge that the converter gates bring back as SEN falls. NC needs its full current, because M
moves about three times as far as NC: with 8 uA, M was still 3.2 mV off at SEN.

In the same deck with the final circuits, every held line that we saved (NB, NC, M, the converter
gate G0, the copy node of column 0, PG, PC and TG) sits within 0.12 mV (tt) and 0.72 mV (ss_cold) of its level in the third read
at 19.9 ns of the first read. From starts with all of them, and PK and YB (see below), at 0 V or
at VDDA, two idle cycles with PRE and CLAMP on (199 ns) bring them within 0.72 mV at ss_cold. One
idle cycle was not enough from 0 V at ss_cold (PC 1.8 mV off, with an earlier and stronger NB),
because NB charges through its resistor. The power-up wait is therefore two idle cycles, and the
history bench's cold starts now read after it.

The VDDA current in continuous reads rose from 166.3 uA to 204.5 uA with this repair, and to 217.6
uA with the cascode bias below (supply bench at tt, single signoff sim runs, schematic). NB's and
NC's feeds account for 18 uA of the first step. We take most of the rest to be the clamp replicas,
which now draw their full current while CLAMP is high, where NB used to sag by up to 150 mV under
them. The new bias currents (NB 7 uA, NC 14 uA, PK 8 uA, YB 1.3 uA) take 31 uA of the 55 uA that
they share with the steered sources.

## Cold starts of the bias lines
The history bench starts two runs with PG, PC and TG at 0 V and at VDDA, and they now read after
the two-cycle wait. A single run at tt on the final circuits (signoff sim, schematic) gave +9.37 mV
(0 V) and -2.84 mV (VDDA), and -9.96 mV after a read decided as 0, with one read of 45 run again.
The saved read tables show that the cold figures do not come from the bias lines. The start levels
change the operating point in which the hold latches settle: every Q starts at 1 in the 0 V runs
and at 0 in the VDDA runs. In both, RBL sits at 0.930 V at 19.9 ns against 0.920 V after a read of
the same row, the row effect described in "A row read again sits about 10 mV lower". The runs that
start with the hold latches of the reference history (Q at 1) sit 9.4 mV above it, close to that
row effect, and the others add the hold latch's kick, as after a read decided as 0. A run with the
clamp bias alone gave -3.78 mV (0 V) and +7.42 mV (VDDA), with the hold latches the other way
round. The row stays missed until the hold latch loads after the decision and the bench reads a
row that its previous read did not touch.

## Columns moved each other's threshold through TG and PC
We forced column 0 near its flip and the other seven 150 mV above or below it, from a second
forcing bus in a copy of the column block, and searched column 0's flip in single threshold reads
to 0.3 mV (block deck, schematic). Every read of a search started with the hold latches at Q 0,
stated with `.ic` at ss_cold. At the gate (G0 less G8 at
27.9 ns), with the clamp bias above but before this repair, the flip sat at -4.78 mV with the
neighbours above and -18.44 mV with them below at tt, 13.7 mV apart, and at -16.37 and -26.65 mV
at ss_cold, 10.3 mV apart. The trim sources' drains on
SENP coupled every node's swing into TG, and the copies' cascode drains into PC, which all
columns share.

The copies' cascodes now take their gate from PK, a replica of one reference half (one converter
unit on NB, 8 uA) with 0.2 pF to VDDA, and PC carries only the reference's own cascodes. The trim
sources drain into a node Y behind a cascode on PK, 4.5 um wide like the four sources, so SENP
keeps its load. Y needs a rest level between reads:
- Floating, Y started near 0 V, the sources took 10 ns of the read to charge it, and column 0's
  flip moved 27 mV at the gate.
- At VDDA, the cascode pulled SENP to 3.06 V against the clamp.
- Through a PMOS switch on SEN to YB, the macro stopped at 21.01 ns of the supply bench with
  "timestep too small" (trapezoidal rule), and ran through with an NMOS switch on SENB.

YB comes from an 8-LSB source and a trim cascode in series (1.3 uA). The eight resting cascodes
share that current, so YB sits just below Y's level in a read (1.90 V against 1.94 V at tt). Column
0's flip now sits at -12.18 and -13.12 mV at tt (0.94 mV apart) and at -22.79 and -22.48 mV at
ss_cold (0.31 mV apart). At ss_cold a search whose reads started from the operating point mixed
hold latches at Q 0 and Q 1, and spread the flip by 10 mV, so these decks state the start.

PK and YB are the two lines that miss the 1 mV aim. The latched rails kick PK at LEN and at CLAMP,
and it starts the first read after idle cycles 18.4 mV (tt) and 25.9 mV (ss_cold) above its level
in later reads, and YB 14.5 and 20.4 mV. A 1 pF capacitor held PK better during the integration
but let it drift 5 mV from read to read, since its stack recovers with a time constant near 70 ns.
The decision hardly sees PK: with PK 90 mV lower the flip moved 0.21 mV at the gate, so the
first-read offset is worth about 0.05 mV.

## The copy lagged the converter at SEN
The copy's inner node X (between its mirror unit and cascode) floated while SEN was low. It started
at 0 V after the operating point and at the last read's latched level after a read, so at SEN the
converter sank alone for about 1 ns and dragged the clamped SENP down by 0.26 V. X now rests on PC
while CLAMP is high and SEN is low. The first version joined X to PC whenever SEN was low, and after
a read of a 0, with SENP still latched at VDDA, the eight cascodes pulled the PC line up to 2.2 V
and PG to 2.67 V. The second version put the CLAMP switch next to PC, and its edge at the release
dropped PC by 150 mV. The CLAMP switch now sits next to X and the SENB switch next to PC.

## The clamp level sagged at SEN
A 1.2 uA replica could not hold M against the 1 ns in which the converter sinks alone, and M fell
from 0.907 V to 0.65 V and was still 0.76 V at the release. A stronger replica that joined M only
during SEN dumped its floating inner node into M and lifted SENP to 1.33 V, which pulled the data
line's gate 8 mV below the reference gates through the converter's gate-drain overlap. The clamp
replica is now sixteen times the first one (19 uA) and runs whenever CLAMP is high. At eight times,
a column reading a clear 1 at ss_cold still pulled M down to 0.17 V.

## DATA drew current at the clamp level
The writeback driver's data inverter in every bl_io had DATA, which rests at the clamp level near
0.9 V, on its input, and conducted from VDDA to VSS whenever the clamp held. The supply bench gave
254.6 uA at tt against 250 uA. The inverter is now a NAND with WB and draws nothing while WB is
low. The column block's average current in a slice read fell from 182 uA to 70 uA.

## The trim read released the lines unevenly
The trim read joins all ten lines and lets go before SEN. OVR, the reference pair's switch gate,
came from a fast small inverter and OVD from the NAND that drives eight switches, so the two
edges injected differently and the data lines ended 6.8 mV below RBL before SEN (7.7 mV after the
gates joined). The trim then set every column about 6 LSB off. OVR now comes from the same NAND at
a quarter of OVD's width, and the difference after the gates join is 0.5 mV.

## The reference cells had not settled when the trim read let go
With the lines joined only from 18 to 19.5 ns, the cells had not settled at the joined level at
ss_cold, each line drifted after the release with its own cell's data, and the trim codes split
by the checkerboard (6 to 10 with no mismatch). REFS and OVREF now join the lines from 12 ns in a
trim read.

## Latches fired across a long step
At sf_cold the macro stopped with "timestep too small" just after LEN rose. The node named was
always a quiet pin (a0). All nodes saved from 32 ns on showed the last accepted step to be 0.42 to
0.5 ns long, taken while the LEN level shifter flipped and the latches fired, and every later step
failed down to 2.5e-21 s. Damped trapezoidal integration (xmu 0.45) got past the first firing and
stopped at the second, second-order gear stopped at the first, and trtol 1 ran through at 1.73
times the CPU time. A 0.3 ns step limit ran through with fewer timepoints than no limit (665 against
801 in three macro cycles at tt), so every deck now holds the step to 0.3 ns. Each level shifter's
inner nodes also got their wire estimate (2 fF), because SET had been coupled 0.4 V below ground.
With the final sense latch a read-modify-write deck still stopped at sf_cold at 132.8 ns, at the
second cycle's latch firing. The same deck ran through with trapezoidal integration damped by xmu
0.45 (138 CPU-s) and with a 0.15 ns step (170 CPU-s), so the decks use xmu 0.45 with the 0.3 ns step.
The operating point of that deck at ff_hot fails with or without noopiter (open).

## SEN's edges reached the sense node
The converter and the trim sink are switched at their drains, next to SENP. With SEN turned off as
LEN rose, those switches left their channel charge on SENP, and every trim code went to 14 or 15
(about 40 mV at tt). Moving the switches to the sources kept that charge off SENP, but left each
source floating between reads, and the macro then stopped with "timestep too small" as the latches
fired at every corner tried. The switches are back at the drains and SEN stays on to 37 ns.

## Columns interact at ss_cold (open)
At ss and ss_cold, columns with no mismatch get different trim codes (2, 3 and 8 in one run), and the
trimmed search stops where a column reads 0 at a bitline 10.5 mV above one it read as 1. At tt every
column gets the same code. The runs show the columns deciding on each other's data. Three attempts
are recorded:
- The latch nodes were cut from the sense nodes at LEN by two matched switches, so no latch swing
  could reach the copies. A column reading a clear 1 at ss_cold then fired from near ground (M at
  0.17 V, 5 mV between the nodes), the two switches' charge split unevenly, and the column read 0
  with its line 500 mV above Vref. Withdrawn.
- SEN was turned off as LEN rose, so no copy or converter runs while the latches fire. The crossings
  went away, but the drain switches' charge moved every code to 14 or 15. A dummy switch on DATA
  overcompensated (codes 1 at tt, and a clear 1 read as 0 at ss_cold). With the switches at the
  sources the codes at ss still split, and the macro stalled (see above). Withdrawn.
- Decoupling capacitors on PC (0.5 pF) and TG (0.3 pF) gave every column the same code, but the
  reference stack and the trim line then settled too slowly, every code went to 0, and the trimmed
  error at tt rose to 17 to 21 mV. Withdrawn.
We took the remaining coupling to be during the integration, where a column with a clear signal
moves its sense node by hundreds of millivolts and its copy's cascode carries that into PC and PG.
With the hold latches joined at LENH (the hold-delay variant, which did not land), single runs of
the threshold bench without mismatch gave every column one code at each corner (8 at tt, ff_hot and
sf_cold, 9 at fs_hot, 15 at ss) and took no crossing, and no sample with mismatch crossed either
(see above).
Every slice read starts from an operating point in which each hold latch sits in one of its two
states, so the kick of the hold latch is the likely carrier of the crossings too.

## The latch favours a 1 as LEN rises (open)
In a trim read at tt with code 1000 in the hold-delay variant, which did not land, SENP sat 16 mV
above DATA at 31.3 ns, which favours a 0. As LEN rose both nodes rose, DATA by 0.114 V and SENP by
0.089 V within 0.1 ns, DATA passed SENP, and the latch decided 1. The ratio of the two rises was 0.62 at ff_hot and
about 0.8 at tt and ss, so SENP carries about a quarter more load than DATA while the latch fires,
and a common-mode step of 0.3 V at LEN becomes tens of millivolts between the nodes. The trim takes
it up at tt (code 1000), but at the ss process the trim read keeps every bit (code 1111) and the
threshold at ss_cold stays 17.3 mV (untrimmed) and 14.2 mV (trimmed) below the midpoint, in single
runs without mismatch. In this design the hold latches' kick, from the state that the operating
point gave them, had hidden most of this. Three attempts, in trim reads only:
- A MIM capacitor on DATA. 3 fF turned the ratio to 1.13 at tt, too much, and 6 fF further.
- XLDN widened from 1.3 um to 4 um. The ratio was 0.98 at tt, but 0.93 at ss with 3 um and 0.76 at
  ff_hot with 4 um, so a junction load does not track the missing load over the corners.
- A dummy of the loads that SENP carries behind its on switches: an always-on 1 um switch into the
  drain of an idle 2 um x 2 um unit, and a 0.32 um switch into an idle trim sink, on DATA. The ratio
  went to 1.35 at tt, 1.30 at ss and 1.02 at ff_hot, so the latch then favoured a 0 at tt and ss.
None is kept. In every variant the ratio at ff_hot sat about 0.3 below the one at tt, so the load is
not the whole cause: the two nodes also differ in what they carry while they move at LEN. A fourth
attempt slowed the fall of LENB, which turns on the PMOS tail, so that the NMOS pair could decide
before the common-mode step: with the inverter's NMOS at 2 um and 4 um long in place of 0.45 um, the
untrimmed threshold at ss_cold without mismatch moved from -15.17 mV to -15.13 and -13.33 mV. Not
kept. Threshold searches on the ss process at 25 C and 3.3 V without mismatch put the threshold
11.98 mV below the midpoint at code 1000 and 2.00 mV above it at code 1111, so an LSB is about 2 mV
there, half of its size at tt, and the trim has only 14 mV of range above code 1000. The trim search
gives 1111 on that process, and with mismatch the trimmed threshold at ss_cold reached, in the
hold-delay variant, 24.57 mV in one of eight samples (single signoff sim run of the threshold bench,
schematic), just inside 25 mV.

## The macro's operating point fails at some corners (open)
In the CI run of this design the operating point failed ("Transient op failed, timestep too small")
in the trimmed pattern deck at ff_hot and sf_cold, in a trim read at tt, and in a read-modify-write
deck at ff_hot, while other macro decks at the same corners converged. In the hold-delay variant,
which did not land, a trim read at ff_hot failed the same way. That deck found its operating point
on Sparse in place of KLU, and with rshunt at 1e10 in place of 1e12. gmin and source stepping with 30 or 100 steps, a gmin
of 1e-11 and plain Newton first all failed on KLU. KLU's factorisation takes part in the failure,
and as a stronger shunt also helps, a weakly held node may take part too. The shunt is not changed,
because 100 times the leakage on every node would move the benches' figures.

The macro decks now state the start of every level shifter's latch (`.nodeset` on its OUTB net and
the nodes of its latch, from its pin's level at time zero), and a deck whose operating point still fails on KLU
runs once more on Sparse, which its log and the bench's error output name. With the start states
the access bench at tt gave the same t_access_ns (23.2624 ns, single signoff sim runs before and
after). In a single run of the trimmed pattern bench at sf_cold, the first of its four parts still
found no operating point on KLU, and Sparse found one.
In the CI run of this design the access and margin decks, plain decks with no second run, found
their operating point only through ngspice's transient fallback at some corners, which signoff
notes, and still met their rows. A plain deck has no run on Sparse yet.

## A write against a held latch stopped the run
The pattern runs first read one pattern and wrote the next in the same cycle, with WE overpowering
the latch while LEN held it. In the CI run of the final design the typical pattern run stopped with
"timestep too small" 38 ns into its 33rd cycle, as that write began, after reading 136 bits. The
pattern runs are back to separate write and read cycles, in which WE forces the latch before LEN.
In the hold-delay variant, which did not land, a modify cycle let go of the latch before the write.
LEN fell at 37 ns, after the hold latch had loaded the read data, WE forced the new byte from
37.5 ns, LEN rose again at 39 ns while WE still held, and WB drove the new byte from 41 ns. A deck
of two writes, two modify cycles that invert both rows, and two reads read 0 of 32 bits wrong at
each corner. The four patterns ran in that variant as two runs of 48 cycles.

## A row read again sits about 10 mV lower
In the history bench the first read of a run sat 8.3 mV (tt) and 5.7 mV (ss_cold) above a read
that followed a read of the same row, and its Vref stood about 10 mV higher. The saved cell nodes of
three reads of row 0 at tt show why. When the wordline falls at the end of a cycle, the access
device's overlap couples each storage node of the row to -0.069 V (stored 1) and -0.071 V (stored
0), with the plate line at 0 V. That 70 mV across the cells moves their polarization from -1 to
-0.983 and from +1 to +1.017, and the next read of the row, within the time that the storage nodes
take to leak back to ground, sees less charge from every cell. RBL and RBLB at 19.9 ns fell by 11.6
and 7.9 mV (9.75 mV on their mean), and the two data cells of the same row by 9.7 and 9.8 mV (9.75
mV on their mean), so Vref moves with the midpoint of the row and a read's margin does not change.
A threshold read forces the data lines from VOVR, so there the reference cells' shift shows as a
shift of the threshold. In the hold-delay variant, which did not land, the history bench therefore
put its previous read on row 1 and read row 0, so that the row read is in the same state in every
history: untouched, as after a power-up, which is the normal case for a passive tag, and the slice bench
drives the wordline and plate line of each row that its accesses address. This design now does the
same. In the CI run before the change the cold starts read RBL at 930.06 mV and the reads after a
previous read of row 0 at 919.75 mV (tt, saved tables), and the worst shift was 9.30 mV. With the
previous reads on row 1 a single history run at tt gave 0.30 mV after zeros, -0.72 mV from 0 V and
-1.74 mV from VDDA (signoff sim run, schematic). At ss_cold the same bench gave -0.52 mV after
zeros, -4.65 mV from 0 V and -10.47 mV from VDDA, so without the row effect the cold starts still
miss the 2 mV there. Their waveforms have not been read yet.

## Stalls as the latches fire (open)
In the CI run of the variant that first carried the hold delay, which did not land, four of six
48-cycle pattern runs stopped with "timestep too small" (trapezoidal rule damped by xmu 0.45, 0.3 ns
step limit), and in the CI run of the design before it 64 of 714 slice reads did. We saved every node of stalled reads
and read them:
- A slice read at ff_hot (trapezoidal rule) stopped at 31.34 ns as the latches fired, with LEN at
  1.6 V, PRE at 0 V and the sense nodes 0.05 to 0.1 V apart. More Newton iterations (itl4 100)
  stopped at the same time. Gear, reltol 1e-4, gmin 1e-15 and vntol 10 uV each ran it through.
- Three slice reads at tt (Gear) stopped at 31.95, 33.50 and 33.50 ns, as the latches fired or as
  LENH rose. In each, the node between a hold latch's LENH switch and its input device floated 0.12
  to 0.26 V below ground: the input device's gate, a sense node, falls as the latch fires while LENH
  still holds the switch off, and its overlap pulls the node down. In this design a keeper holds
  that node at ground until LENH.
- A trim read at sf_cold (Gear, 2 ns limit) stopped at 32.41 ns, when in one 0.14 ns step the
  latches' LENB fell from 2.2 to 0.5 V and their PMOS tails rose from 1.3 to 2.9 V. With a 0.3 ns
  limit it stopped at 32.42 ns. With breakpoints every 0.04 ns from 31 to 34 ns it ran through.
In every stall ngspice named the first node that no source fixes (PRE in the slice, A0 in the
macro), so the name does not point at the cause. A run with a 100 times tighter tolerance and a 0.05
ns step limit showed that the trapezoidal rule also put the sense slice's line levels 0.8 to 14 mV
from that run at 19.9 ns, where Gear stayed within 0.9 to 1.7 mV, at about the same CPU time with a
2 ns step limit. The hold-delay variant therefore tried Gear with a 2 ns limit in its command
benches, and that setting is not in this design. Gear still stalled there, in 3 of about 130 slice
reads at tt (single threshold runs, vntol 1e-6), 8 of 143 at ss_cold (with vntol 10 uV, which did
not help), and one trim read at sf_cold, where the 0.3 ns retry stalled too. A slice read that stalls is run again with tighter tolerances, and a macro
run that stalls is run once more with the trapezoidal rule on a 0.3 ns step. Of single 48-cycle
pattern runs with Gear, the two at tt (the typical pattern bench), one at fs_hot and one at ss_cold
ran through. At sf_cold two runs stopped at 1.6252 and 1.6254 us, 32.3 ns into cycle 16, the first
modify cycle, as its latches fired: a Gear run with code 1000, and the trapezoidal rerun of a run
with code 0101, whose Gear run had stopped in its first cycle at 33.4 ns. The trapezoidal rerun of
the code-1000 run stopped in cycle 28. So the first modify cycle at sf_cold is a point that both
rules fail at, and the trimmed pattern bench fails there. Two other remedies were tried on single
decks. Breakpoints every 0.05 ns for 2.5 ns after each LEN edge gave no stall in 40 slice reads at
ss_cold against 2 of the same 40 without them, at 37% more CPU time a read, but a pattern run at
sf_cold with breakpoints for 3 ns after each LEN edge stopped at 39.5 ns of its first cycle, after
WB rose, outside them. ngspice's resume after a stall starts the run again from time zero. The
supply bench (six reads at tt, a plain deck that runs once) stopped at 529 ns under the trapezoidal
rule, as the latches of its sixth read fired, and ran through with Gear, so that variant ran it on
Gear. The other plain decks kept the trapezoidal rule there, under which they ran through at every
corner. The CI run of that variant is in the CPU notes.

The pattern runs of this design now run in four parts of 32 cycles. In a single run of the trimmed
pattern bench at sf_cold (codes 14 and 15, schematic) every part stalled on the 0.3 ns step limit,
at 33.3 ns (part 3), 232.3 ns (part 1), 431.3 ns (part 0, after its operating point on Sparse) and
729.8 ns (part 2), each 32.3 to 33.5 ns into a cycle, as the latches fire. Runs again on a 0.15 ns
limit got past those points and were still running after 14 to 18 CPU-minutes, when they were
stopped, so whether they reach the end is not known. At about 1.5 times a part's CPU time such
reruns do not fit in CI, so a part that stalls now fails its run at once and stops the other parts.
The typical pattern bench ran its four parts at tt without a stall (512 bits, none wrong).
With the hold delay and the bias repairs merged, the supply bench (six reads, a plain deck) stopped
with "timestep too small" at 330.3 ns at tt, 31.8 ns into the fourth read, where LEN has just risen.
The same deck on second-order Gear ran through with every bit right and 222.3 uA (single signoff sim
run, schematic), so the supply bench now uses Gear, as it did in the earlier hold-delay variant. The
waveforms of that stall were not saved, so its cause is not written here.
On the merged design the access and margin benches also stopped at sf_cold, at 132.7 ns, 33.2 ns
into the second read, and a variant without the level shifters' start states stopped at the same
time. The access deck on a 0.15 ns step limit ran through (25.10 ns, every bit right), so the access
and margin benches now use 0.15 ns, and both met their rows at all five corners in the CI run. In
the same CI run the trimmed pattern bench stopped in a trim read at 21.3 ns (ss_cold) and 21.0 ns
(sf_cold), about 1 ns after SEN, and in the first cycle of a part at 31.9 ns (ff_hot). None of
these stalls' waveforms were saved, so no cause is written here.

In the CI run of the design with the `vddl_ok` that follows VDDA (schematic), the trimmed pattern
bench went through its four parts at tt only (0 of 512 bits wrong). It stopped in a trim read at
sf_cold (bit 3, 21.2 ns) and fs_hot (bit 1, 32.03 ns), in part 0 at ff_hot (31.9 ns) and in part 1
at ss_cold (2.52 us), where the trim codes had all come out 0. In the CI run before, fs_hot had read
0 of 512 and ff_hot had stopped in part 2. We ran the fs_hot trim read and the ff_hot part 0 decks of
that run again with column 0's latch saved, and both stopped at the same times. In the trim read at
fs_hot, SENP0 and DATA0 sit at 0.63 and 0.58 V with the PMOS tail at 0.07 V, and as LEN rises from
0.29 to 0.85 V the NMOS tail falls from 0.60 to 0.19 V in one step, then to 0.01 V. In part 0 at
ff_hot, SENP0 and DATA0 sit at 0.00 and 0.10 V, and the NMOS tail falls from 0.64 to 0.28 V in one
step as LEN rises from 0.39 to 0.87 V. Both are the latch firing from a low common mode, the open
fault R4, as in the power-up stall of "Wrong bits after VDDL returns". OK stayed at VDDA in both.
The changed `vddl_ok` moves every step of these decks, so which corners reach their stall point
changes with it, but the stalls themselves come from the latch.

In the CI run of the design whose trim sources conduct in every cycle, the trimmed pattern bench
stopped in two writes, and in neither did a latch fire. We ran both decks again with every node
saved. At sf_cold, part 2 stopped at 39.1 ns of its first cycle, as the level-shifted WB rose
through 0.73 V. The REFS inverters in the ten bitline blocks had switched their outputs up 0.7 ns
before and were still swinging by 30 to 100 mV around VDDA from one step to the next (3.655, 3.557,
3.627, 3.582 and 3.613 V), which is the trapezoidal rule ringing on a node that only a gate loads.
With 2 fF of wire on those nodes the cycle ran through, but they rang the same way, so that
capacitor is not kept. At ss_cold, part 1 stopped 9.7 ns into cycle 15, its last write, as the
level-shifted PRE fell and WLE rose together. In the last accepted step the decoder's WLN15 fell
from 3.0 to 1.04 V, and before it the SET node of WLE's level shifter sat 0.35 to 0.41 V below
ground. Neither cause is established.

With the pull-up on the copies' supply node added, a CI run stopped early showed the trim reads of
the trimmed pattern bench stopping with "timestep too small" at tt (bit 0, 31.98 ns) and ff_hot (bit
1, 31.94 ns), 0.9 ns after the LEN pin rose, on the 0.3 ns step limit. The same two decks ran
through on 0.15 ns, the limit of the access, margin and power-up decks, so the trim reads now use it
too. Their waveforms were not saved, so no cause is written here. In the CI run of the design
whose trim sources conducted in every cycle, the trim reads at tt and ff_hot ran through, but the
one of bit 1 at fs_hot stopped at 32.17 ns on 0.15 ns, and the parts stopped at ss_cold (1.724 us
into part 0, 32.6 ns into a read cycle) and at sf_cold (39.1 ns into part 2, as before). In the CI
run of the design whose trim sources are cut while WB is high, before its level shifters' outputs
followed SET, fs_hot went through its trim reads and its four parts with every bit right, and the
runs at ss_cold and sf_cold stopped in part 1 at 2.222 us and 1.625 us, 32.6 and 33.2 ns into a
cycle, just after LEN, with ngspice naming the address pin a0. Their waveforms were not saved, so
no cause is written here. In the CI run of this design, whose level shifters' outputs follow SET,
all five trimmed pattern runs went through their trim reads and their four parts with every bit
right, and no part ran again. The stalls have not gone from the design: with a weaker shifter
latch the power-up deck stopped at ss_cold as a latch fired from about 50 mV (below, "Reads with
every address bit flipping drew more than the supply limit"), and 71 of the 672 threshold-bench
reads and 2 of the 88 history reads still ran again.

## A write fought the equalizers (open here)
The trimmed pattern bench stopped at ff_hot 31.9 ns into the first cycle of its third part, which
writes all ones. We ran that part's deck again to 33 ns with every node saved (schematic, codes of
that run). WE rose at 28.5 ns, while the level-shifted CLAMP was still falling and CLAMPD held the
equalizers on until about 30 ns, so the write drivers pulled SENP to ground and DATA with it through
the equalizer: at 29.9 ns SENP0 was 0.09 V, DATA0 0.17 V and M 0.34 V. With nothing left to raise
DATA, all eight latches fired at 31 ns from both nodes near ground, their PMOS pairs fully on
against the write drivers, and the step fell to 4e-22 s as LEN crossed 1.6 V. The level-shifted
CLAMPD falls at 30.2 ns at sf_cold and 30.5 ns at ss_cold (margin decks, 0.3 V crossing). With WE
from 30 ns the same deck wrote SENP0 to ground at 31 ns with DATA0 held at 0.98 V, and the whole part
then ran at ff_hot, read 0 of 128 bits wrong and took 19.7 CPU-minutes (single ngspice run of the
saved deck). That timing was tried in the steered variant (see "The steered sense path, which did
not land") and is not in this design, because the typical pattern bench, a met row, has not been
run with it at tt.

## The steered sense path, which did not land
A variant with a steered sense path carried the sense repairs of the plan's section "Sense
decision" that did not land here, with their notes:
- The copies run from an enable at PRE's fall into the clamp level M of their latch and are steered
  to SENP at SEN, the trim sources run all the time and each bit joins its source to the steered
  node or to ground, and the trim bias is fed from NB. LSB 3.8 mV (tt) and 3.4 mV (ss_cold).
- `ov_select` forces only the data lines whose D is 1, and a coupling bench carries the row
  `column_coupling`.
- The threshold bench runs a sample in one ngspice process, 11 reads a sample.
- WE from 30 ns, trim reads run again after a stall, and a planted fault in the copy's steering.
In two CI runs of that design on this machine, the first stopped after the operating-point
failures below and the second because it could not finish within the session, the trimmed threshold at ss_cold came to 1.80 to 6.72 mV in the four
samples that finished (37.84 mV in the design of that time), every margin was 392.0 to 413.3 mV, and the trimmed pattern
bench read 0 of 512 bits wrong at fs_hot. Its parts stalled at ss_cold (1.72 us into part 0) and at
sf_cold (39.1 ns into part 0). The first of these runs also carried a new `vddl_ok` with hysteresis,
which did not land either. It met the power-up rows at every corner on its own but left the
static-supply decks without an operating point at tt (the margin deck by gmin and source stepping,
and a part of the typical pattern bench on KLU and Sparse). With the landed `vddl_ok` swapped in,
the same margin deck found its operating point in 12.6 CPU-s. A whole CI run of the steered
variant was estimated at about 900 to 1,000 CPU-minutes, close to CI's 120 minutes, so it did not
land.

A third whole CI run of the steered variant (`bash .ci/run` on a clean clone, 8 cores, empty
HOME) ended in SIGNOFF FAIL after 7,364 s, with 937 CPU-minutes in its ngspice processes. What it
showed, all on the schematic:

| row | figures | corners |
|---|---|---|
| patterns_typical | 0 of 512 bits wrong, 10.05 MHz | tt |
| patterns_trimmed | 0 of 512 at tt, ff_hot and fs_hot, 10.05 MHz; stopped at ss_cold (part 2, 1.92 us) and sf_cold (part 0, 39.1 ns) | five corners |
| threshold_trimmed | 2.50 to 7.87 mV (tt, 7 samples), 1.80 to 7.45 mV (ss_cold), 4.90 to 10.60 mV (ff_hot), 10.30 to 14.82 mV (sf_cold), 6.61 to 12.55 mV (fs_hot) | 39 samples |
| threshold_untrimmed | 3.45 to 35.80 mV | 39 samples |
| reference_offset | -0.80 to 2.75 mV | 39 samples |
| margin_one, margin_zero | 392.1 to 410.6 mV, 392.0 to 413.3 mV | five corners |
| read_access | 25.09 to 26.16 ns | five corners |
| read_current | 216.5 uA | tt |
| threshold_history | 1.57 mV at ss_cold (cold start at VDDA); no figure at tt | tt, ss_cold |
| column_coupling | 0.31 to 5.20 mV, over 2 mV at tt (4.14) and ff_hot (5.20) | five corners |
| decoder rows | met on the 0.5 ns step limit | five corners |

The planted fault in the copy's steering was caught by `read_access`. These met rows failed, so the
steered variant did not land:
- Threshold sample 3 at tt did not finish within the bench's 40 minutes. Every read after its
  first stalled on the trapezoidal rule at 31.3 ns, as the latches fire, and went through on its
  second run with Gear, so in those 40 minutes the sample ran 20 simulations for 11 reads, the last
  read stalled and stopped by the time-out, beside up to 22 other processes. Without it the
  rows that the threshold bench carries (reference_offset and the forcing rows) have no value.
- The power-up bench stopped with "timestep too small" at ss_cold (928.4 ns) and sf_cold
  (829.4 ns), 33 ns into a read cycle, as the latches fire, so powerup_quiet and powerup_data_read have no value there.
- The history search at tt found column 0 reading 0 at 0.9828 V, 64 mV above the reference, and
  stopped at the edge of its range.
- The run took 122.7 minutes, over CI's 120.

The access bench's stall at ss_cold on a 0.3 ns step came where the latch decides from a common
mode near 0.1 V (R4, saved waveforms, design notes of that variant). We ran the power-up deck of the
CI run at ss_cold again with column 0's latch, M, CLAMP, LEN and OK added to its saves, and it
stopped at the same 928.4 ns, 32.9 ns into the tenth cycle. The shifted CLAMP falls from 926.0 to
927.0 ns and LEN starts to rise at 927.5 ns, so the latch integrates for 1 to 1.5 ns. As LEN rises
to 1.46 V, about half its swing, SENP0 and DATA0 sit at 0.60 and 0.53 V, below the HV NMOS threshold at ss_cold, while M
is still rising from 0.61 to 0.96 V, and the NMOS tail node falls from 0.76 V to 0.02 V in 0.6 ns,
where the step collapses. So the power-up stall is the same latch firing from a low, moving common
mode after a short integration, which is R4.

The history search at tt stopped in its reference search. Its saved read tables show why. The
search is centred on the reference level of a plain read (0.9188 V) and goes at most 64 mV above it,
but a forced line drops by about 70 mV once OVEXT lets go. At the top of the range (VOVR
0.9828 V) line 0 was at 0.9828 V just before the release and at 0.9158 V as SEN rose, still 4 mV
under RBL (0.9201 V), so every column read 0. The threshold bench centres its search on the
midpoint plus the drop that a first read measures, and the history bench needs the same. We tried
that in the steered variant, and a `signoff sim` run at tt gave 1.30 mV there (schematic), within
the row. It is not in this design.

## A node named eq
ngspice reads eq as an operator in control expressions, so a strobe node named eq broke every
wrdata line. The clamp strobe is called CLAMP.

## The half-LSB offset does not centre the trim
The plan gives the trim DAC a fixed half-LSB offset. The offset adds to every code in the trim read
and in a read alike, so it shifts the threshold at every code but cannot centre the one-sided LSB
error of a search that keeps a bit on a 1. We keep code 1000 at zero, and the trim residual is up
to one LSB (4 mV at tt).

## The trim ran out of range at ss_cold
The trim DAC's sources were enabled at SEN by a PMOS from VDDA, so between reads their source nodes
sat at ground and SEN pulled them to VDDA. Every column's sources hang on TG, and that edge coupled
into it through their gate-source capacitance, more with every bit that was on. We saved TG in two
threshold reads of sample 1 of the threshold bench at ss_cold (schematic), one at code 15 and one at
code 8. TG rose from 2.224 V to 2.480 V within 1 ns of SEN at code 15 and to 2.342 V at code 8, and
at LEN it still sat 43 mV and 11 mV above its level in the design below. The larger codes therefore
lost current. On the ss process every column's trim search ended at code 15, and the trimmed error
at ss_cold was 33.63 and 37.84 mV in samples 1 and 2 (single `signoff sim` run).

The sources were then made to conduct in every cycle. Between reads the rest switch takes their
current to YB, and SEN only opens that switch, so A0 to A3 never move at SEN. In the same two
reads TG stays between 2.197 and 2.263 V and sits at 2.242 V at LEN at both codes. In the CI run of this change the trimmed error of
the 40 samples came to 3.99 to 14.12 mV, at most 13.51 mV at ss_cold, where the trim codes now
spread from 4 to 12 (schematic). The trimmed pattern bench went through its four parts at tt, ff_hot
and fs_hot with every bit right, where the CI run before had stopped at ff_hot in part 0 and at
fs_hot in a trim read. In the CI run of the design with the copies' pull-up below, before the
sources were cut while WB is high, the 40 samples came to 3.55 to 14.34 mV, and the trimmed pattern
bench went through at tt and ff_hot. The eight mirror copies are still enabled at SEN at their
supply side.

Their current then flowed in the whole cycle, and after the decision it went into the latched
sense nodes, so reads of all-ones rows drew more than the supply limit (below). The sources are now
cut while WB is high.

## Reads of all-ones rows drew more than the supply limit
The supply bench read checkerboard rows only. With every row holding all ones, its deck at tt gave
250.92 uA against the 250 uA limit, where checkerboard rows gave 226.41 uA and all-zeros rows
195.76 uA (single runs of the supply deck with the rows changed, schematic). We added 0 V sources in
each trim DAC's output cascode and rest switch and in each column's copy switch and supply pull-up,
and saved their currents with the trim node Y, YB, TG and the sense nodes. While CLAMP is high the
sources' current goes through the clamped sense node into M, where it takes the place of the clamp
replica's own current. From SEN's fall at 37 ns to CLAMP's rise at 75 ns the eight columns' sources
put 11.3 uA into sense nodes latched at ground when every column read a 1. With all zeros the
latched-high sense nodes pushed 4.4 uA back through the cascodes into YB instead, and the sources,
their drains pulled up, passed almost nothing. So the current spent after the decision grows with
the ones read.

A PMOS from VDDA now feeds each column's bit switches and is off while WB is high, from 37 to 75
ns, after the latch has decided. While it is off its drain T falls only to 3.085 V, where the
sources cut off, so WB's fall lifts T by 0.21 V and not by 3.3 V. In the all-ones deck at tt TG rose
22 mV at that edge and was back within 1 mV 10 ns later, 35 ns before the next SEN, and at 20, 28
and 31 ns of a read TG stood within 0.7 mV of its level with the sources always on. With the eight
enable gates on the level-shifted WB itself the deck gave 248.79 uA, because their load slowed WB's
fall (0.76 ns to 0.88 ns from 90% to 10%), and at 75 ns, where PRE starts the bitline discharge as
WB releases the writeback drivers, the bitline blocks drew 107 fC a cycle more. A two-inverter
buffer in the sense core now drives the enable gates. The supply deck then gave 248.00 uA with
all-ones rows (`signoff sim` at tt), and runs of it with the 0 V sources in place gave 248.03,
225.98 and 196.73 uA with all-ones, checkerboard and all-zeros rows (schematic). Of what stays
data-dependent, the copies' pull-up passes 2.0 uA with all ones and 1.0 uA with all zeros, and the
copies, enabled until SEN falls at 37 ns, pass 55 uA from LEN until then with all ones, against
18 uA with all zeros.

A single `signoff sim` run of the history bench at ss_cold gave 1.49 mV (cold start from VDDA),
against 0.63 mV in the last CI run of the design with the sources always on, and the threshold
bench at ss_cold trimmed its 8 samples to 5.77 to 13.49 mV (schematic). The history search steps by
1 mV and takes each flip halfway between two reads, so each threshold carries up to 0.5 mV of that
step. We ran the last read of the reference search and of the cold start from VDDA, at VOVR levels
0.04 mV apart, on both designs and saved the held lines and the sense nodes. At LEN's half swing
SENP - DATA differed between the two histories by -0.4 mV in this design and by -2.3 mV with the
sources always on, and at SEN PK, YB and PC differed by 1.8, 1.3 and 0.6 mV here against 2.5, 1.9
and 0.6 mV there, with TG within 0.1 mV in both.

## Reads with every address bit flipping drew more than the supply limit
The supply bench read rows 1 to 5 after row 0, which flip 1.6 address bits a read on average. It
now reads all-ones rows 0 and 15 in turn, so all four address bits flip before every read, and
is integrated as the access deck is. On the same deck and design second-order Gear gave 257.75 uA
on a 0.3 ns step limit and 258.14 uA on 0.15 ns, and the damped trapezoidal rule 260.06 uA, so the
difference comes from the method. On the design before this repair the row missed: 260.06 uA at tt
(`signoff sim`, schematic), with every bit read right.

With 0 V sources between VDDA and the four address shifters, the other shifters with the two
pre-gates, the decoder and the column block (Gear, tt, schematic), a read of the same row again
drew 241.9 uA and the reads of rows 0 and 15 in turn 257.8 uA. Of that, the address shifters drew
12.9 uA, where they draw nothing on the same row, and the decoder 17.5 uA against 13.8 uA. We saved
the A0 shifter's nodes and device currents. Its complement output was its latch node, which
carried the complement line (30 fF of wire and the decoder gates). On a rising pin XMpa fought XMin
for about 2 ns while that node fell (136 fC), and the output stage took 250 fC; on a falling pin
XMpa lifted the line over about 4 ns (237 fC), and the output stage conducted 70 fC straight
through. That is about 350 fC a flipped bit, where the line that rises holds about 200 fC.

In the same runs the column block drew 1.25 pC between 76 and 78 ns of each read. The WB and PRE
pins switch together at 75 ns, but the shifter followed a falling pin only as fast as XMpa lifted
its latch node: the shifted WB fell from 75.9 to 77.1 ns while the shifted PRE rose from 75.7 to
76.4 ns. BL0 stayed at 3.3 V until about 76.0 ns and the column current peaked at about 2 mA, as the
writeback drivers held the all-ones bitlines against the discharge devices.

Charging one address line takes 150 to 200 fC, so four flips and one Q line cost about 10 uA
even without loss, and with the rest of the read unchanged the address path alone could not bring
these reads under 250 uA. Scratch runs of the supply deck at tt (schematic): a complement inverter
after OUT gave 254.7 uA (Gear), with a symmetric latch 254.1 uA (Gear), and with the smaller decoder
devices below as well 249.3 uA (Gear); with a 0.3/0.5 um latch in place of 0.4/0.5 um that gave
248.9 uA on Gear and 250.3 uA on the trapezoidal rule. A weaker latch (0.3/1 um PMOS) slowed the
shifted WB further and gave 265.6 uA (Gear).

Both outputs of the level shifter now follow SET: OUTB is a NAND of SET and OK, and OUT its inverse.
SET falls through XMinb as soon as the pin falls and rises only once the latch has flipped, so a
shifted line that turns off passes half swing before one that turns on at the same pin time, and no
latch node drives a line. At tt the shifted WB now crosses half swing 0.16 ns before the shifted
PRE, where it crossed 0.22 ns after it; both stand above 0.7 V for 0.37 ns, against 0.76 ns, and the
column block draws 1.55 pC from 74.5 to 78 ns of a read, against 1.74 pC (saved waveforms, supply
deck). The latch is symmetric, XMinb as XMin (4 um) and XMpb as XMpa (0.4/0.5 um). On the level
shifter block bench (20 fF on each output, five corners, schematic) OUT now falls 0.55 to 1.05 ns
and rises 0.74 to 1.13 ns after its pin, against 1.09 to 1.54 and 0.58 to 2.66 ns before, and the
lowest VDDL that it follows is 0.694 to 0.898 V, against 0.750 to 0.925 V. In the decoder the PMOS
on address and Q inputs, which only hold a node that the strobe's PMOS has lifted, are 0.3 um wide,
the NMOS on them half of the strobe's NMOS in the same stack, and the Q NOR half its size. The
supply deck gives 248.07 uA (`signoff sim` at tt). Split as above (trapezoidal), the reads of rows 0
and 15 draw 8.6 uA in the address shifters, 15.4 uA in the decoder, 36.3 uA in the other shifters
and gates and 187.8 uA in the column block, and a read of the same row 239.0 uA. The same deck with
checkerboard rows gave 227.24 uA and with all-zeros rows 198.98 uA (single runs, schematic), so all
ones is still the data that draws the most.

With a 0.3/0.5 um latch the supply deck gave 247.01 uA, but the power-up deck at ss_cold stopped
with "timestep too small" at 928.2 ns. We saved the sense nodes: column 0's latch fired with SENP0
and DATA0 at 0.047 and 0.062 V. Both fall to about 50 mV within 2 ns of CLAMP's release, and the
same read five cycles earlier got through from the same levels. This is the latch firing from a low
common mode, the open fault R4 (above, "Stalls as the latches fire (open)"). With the 0.4/0.5 um
latch the power-up deck ran at all five corners, and a 0.6/0.4 um latch gave 252.1 uA. In the
power-up deck at ss_cold the shifted CLAMP and LEN now cross half swing 2.84 ns apart.

In the CI run of this design (schematic) read_current came to 248.07 uA, and every other row with a
bench was met at every corner: read access 24.98 to 26.03 ns, power-up, the decoder rows, and the
slice rows, whose figures did not change. The trimmed pattern runs, which had stopped at ss_cold and
sf_cold, read every bit right at all five corners.

This is the second recorded attempt on the read_current row; the first cut the trim sources while
WB is high.

## A start from VDDA moved the threshold through the copies' supply node
In the CI run of the design whose trim sources conduct in every cycle, the history bench's cold
start with PG, PC and TG at VDDA moved the threshold at ss_cold by -3.53 mV, against the 2 mV of its
row. We saved the held lines of column 0 in the last read of that search and in a read of the
reference history, which follows a previous read. Until SEN the two agree within 2.5 mV on every
held line (PG 0.4 mV, PC 0.6 mV, PK 2.5 mV, YB 1.9 mV), but the copy's supply node E, between its
SEN switch and its mirror unit, sits at 2.624 V after a read and at -0.227 V after the cold start. E
floats while SEN is low. After a read it settles one PMOS threshold above PG, and in the cold start
PG's fall from VDDA coupled it below ground. SEN then steps E by 3.2 V in place of 0.4 V, and
through the mirror unit's gate PG stood 51 mV higher at 20.5 ns, and still 6 mV higher at LEN, with
PC 11 mV higher.

A weak PMOS from VDDA (0.3 um x 30 um, gate on VSS) now holds E from any start. E then rests at
2.778 V in both histories, and PG and PC agree within 0.3 mV at LEN. Single `signoff sim` runs of
the history bench gave 0.90 mV at tt and 0.63 mV at ss_cold (schematic), where the CI run before
gave 1.65 and 3.53 mV, and the CI run of that design gave the same 0.90 and 0.63 mV. The pull-up
carries 0.30 uA a column at tt (0.23 uA at ss_cold), into the clamped sense node between reads and
into a latched one after SEN falls.

## The macro's trim read kept no bit on the ss process
In the trimmed pattern bench at ss_cold, the trim reads on the ss process at 25 C and 3.3 V gave
code 0 in every column, with the old trim DAC and with the new one, while the threshold bench's trim
reads at the same conditions gave codes 4 to 12 in the CI run. We saved column 0 in the macro's trim
read of bit 3 (code 8, new DAC). Between OVREF's release and SEN, BL0 sits at 0.925 V and RBL at
0.926 V. The level-shifted CLAMP crosses half swing at 30.12 ns and the level-shifted LEN at 32.30
ns, so the sense nodes integrate for 2.2 ns, where the pins' edges are 3 ns apart and the slice
bench, whose strobes come from the bench without level shifters, integrates for 3 ns. SENP0 and
DATA0 leave the clamp together at 0.756 V and fall, DATA0 faster, to 0.675 and 0.646 V at LEN's half
swing, and the latch reads 0. With the CLAMP pin moved from 28 ns to 27 ns, column 0 read 1 at code
8, and at 27.5 ns it read 0. Each trim read is the first read of its own deck, and in its operating
point the copies' supply nodes E sat at 0.04 V, as after the history bench's cold start from VDDA
(above). With E held by its pull-up, the trim reads of the CI run gave code 8 in every column at
ss_cold. The shorter integration in the macro stays, and its effect on the trim was not measured on
its own.

The same trim read with code 15 in every column, from the operating point with E at 0.04 V, shows
the latch deciding against its nodes. SENP0 sits 140 mV above DATA0 at LEN's half swing (0.812 and
0.672 V), which is a 0, but as LEN rises DATA0 rises faster, passes SENP0 at 32.6 ns (1.155 against
0.985 V), and the column reads 1. At code 8 it read 0, so the decision was not monotonic in the
code. This is the fault L1 of the design review, here against 140 mV between the nodes, and it stays
open.

## Block notes

These failures were met while the blocks were designed on their own benches.

- Level shifter OUT fell in 3.3 ns at ss_cold because OUT was the latch node and the input had to
  overpower a strong output PMOS. A light internal latch now drives separate output gates.
- `vddl_ok` raised OK to 1.7 V during a 1 us VDDA ramp, because its internal node lagged behind its
  weak load and OK coupled it down through the hysteresis PMOS. A weak pull-up on OK holds it at
  0.14 V or below. Its falling trip at ff and fs was 0.57 V, so the load was made stronger and the
  hysteresis load weaker, which gives 0.60 to 0.62 V.
- PG and PC took over 10 ns to settle after SEN, because as plain diodes they drift to VDDA between
  reads. The diode connections were then opened while SEN was low, and later replaced by the pre-bias
  replicas, which keep the diodes connected and carrying current.
- SENP jumped about 0.8 V at SEN, because the mirror output switch at the drain left the cascode
  drain at VDDA. The switch moved to the PMOS source.
- A trim bias on RBL alone made Vref about 20 mV low. It is split into halves on RBL and RBLB.
- The ferroelectric model settled on the unstable root Q = 0 at the operating point. It now holds
  p0 while the analysis is static or at time zero, with `ddt(q)` outside the condition so that the
  charge does not jump at the first step. `p0` and `fatigue` are instance parameters.
- The `ov_ctrl` check passed a wrong rule because `alter` with an expression failed silently. The
  value is computed with `let` first.
