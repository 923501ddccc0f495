# Design notes

Each entry is a failure met while designing NYACS, with its cause and the fix now in the design.

## Top level shorted its own level shifters
The first top netlist named the level-shifted strobes after their pins (`WLE` in, `wle` out).
ngspice folds case, so each level shifter's input and output were one node and no write reached
the array. Every VDDA-level net at the top now ends in `_hv`.

## Operating point failed on the held bias lines
The sense core opens its diode connections while SEN is low, so PG, PC and TG hold the last read's
levels on their own capacitance. In DC these nodes are undefined, gmin and source stepping failed,
and the whole macro's run stopped with "Transient op failed". Every bench now sets `rshunt=1e12`,
1 Tohm from each node to ground, which settles the operating point and draws under 4 pA at 3.6 V.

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

## Column threshold far above the midpoint (open)
The first sense slice at tt puts every column's flip about 214 mV above the midpoint with code 1000,
and 148 mV above it with code 0000, so the trim search ends at 0000 and the trim cannot reach the
midpoint. In a threshold test read with the bitline 58 mV above Vref at the decision, SENP rises to
VDDA within 2 ns of SEN and stays there, so the PMOS copy of the reference current is larger than
the column's own current in steady state, not only during the SEN edge. A 300 fF decoupling
capacitor from PG, PC and TG to VDDA, tried on a copy, removed the SEN kick but not the imbalance.
The cause is not found yet. Reads still resolve because V1 - Vref is about 300 mV at tt, but the
margin for a 1 is only about 135 mV, so corners with a smaller signal are at risk.

## Trim read had no flip in the search range
The first threshold search covered 64 mV each side of the midpoint and failed with "reads give only
zeros" because the flip lay far outside it. The search now doubles its range on the side where a
column has not flipped, up to 0.5 V, so an offset of any size is measured and printed.
