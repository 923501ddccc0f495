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

## Reference pair took twice the short-switch injection
RBL and RBLB carry the same `bl_io` as the data lines, and with the half-size short-switch dummy of
that stack enabled on them, each reference line took its half of the real switch plus a dummy,
twice what a data line takes. Vref sat about 14 mV low in a slice run. The dummies of the two
reference lines are now held off at the top level, and the array trims their wire estimate to
28.35 fF so the reference lines match the data lines in capacitance.

## Converter gate loads the bitline nonlinearly (open)
The 2 um by 2 um converter gate on every bitline is about 7.6 fF at 0.5 V and 18.4 fF at 1.5 V.
That is 11 to 21 fF outside the array in place of the planned 10 fF, so V1 falls to about 1.35 V,
and charge sharing through the nonlinear capacitance leaves Vref above (V1+V0)/2 by 6.4 mV at tt
and 12.4 mV at ss_cold (array slice run with a gate stand-in). The trim cannot remove it because
the trim read joins all lines. A smaller converter gate or a more linear operating point is needed.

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
at reltol 1e-4, then trap at 1e-4, and counted in `reads_run_again`. With trap the margin and
access benches still stall at sf_cold as SEN rises in the first read, and a trim read of the
trimmed pattern run stalls there too (open).

## The measured clock rate sat on the limit
A 100 ns cycle gives a PRE period of exactly 100 ns, so the measured rate falls on either side of
10 MHz with the interpolation error of the edges. The benches run a 99.5 ns cycle (10.05 MHz), and
the rate is measured over 100 PRE periods.

## Threshold samples stopped on a crossed decision (open)
In the CI run 12 of the 40 threshold samples stopped because one column read 0 at a bitline 0.1
to 2 mV above one it had read as 1. The extractor refuses a column whose decisions are not
monotonic, which is right for a swapped polarity but too strict for a crossing this close to the
flip, where the kick and the numerical noise of the decision decide the order. The fix is to
accept a crossing narrower than the resolution and take the flip in its middle, with a test case
for it; until then those samples give no figure.

## Wrong bits after VDDL returns (open)
The power-up bench finishes at ff_hot and fs_hot, and there the first read after VDDL returns gives
8 wrong bits (one byte) while the peak on WL and PL stays at 0.09 and 0.13 V. At tt, ss_cold and
sf_cold the run stops with "timestep too small" first. The cause is not found. OK rises 0.1 to 0.2 us
after VDDL, so the read 20 ns after VDDL is back may still find the strobes blocked.

## Block notes

These failures were met while the blocks were designed on their own benches.

- Level shifter OUT fell in 3.3 ns at ss_cold because OUT was the latch node and the input had to
  overpower a strong output PMOS. A light internal latch now drives a separate output inverter.
- `vddl_ok` raised OK to 1.7 V during a 1 us VDDA ramp, because its internal node lagged behind its
  weak load and OK coupled it down through the hysteresis PMOS. A weak pull-up on OK holds it at
  0.14 V or below. Its falling trip at ff and fs was 0.57 V, so the load was made stronger and the
  hysteresis load weaker, which gives 0.60 to 0.62 V.
- PG and PC took over 10 ns to settle after SEN, because as plain diodes they drift to VDDA between
  reads. The diode connections now open while SEN is low and the lines hold their levels.
- SENP jumped about 0.8 V at SEN, because the mirror output switch at the drain left the cascode
  drain at VDDA. The switch moved to the PMOS source.
- A trim bias on RBL alone made Vref about 20 mV low. It is split into halves on RBL and RBLB.
- The ferroelectric model settled on the unstable root Q = 0 at the operating point. It now holds
  p0 while the analysis is static or at time zero, with `ddt(q)` outside the condition so that the
  charge does not jump at the first step. `p0` and `fatigue` are instance parameters.
- The `ov_ctrl` check passed a wrong rule because `alter` with an expression failed silently. The
  value is computed with `let` first.
