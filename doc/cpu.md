# CPU time

Every figure here is CPU time of one ngspice process on one thread, taken while other simulations
shared the machine's 8 cores, so it reads high against an idle machine.

## Where the time goes

A macro cycle costs about 33 CPU-seconds on a loaded machine: a typical pattern run of 80 cycles
with its operating point took 2,624 CPU-seconds. `.option acct` on the access bench put 90 of
117.5 s of transient time in device evaluation, about 4.4 Newton iterations an attempted timepoint,
and 54% of the accepted timepoints within 1 ns after one of the pin edges, so the cost follows the
device count and the number of edges in a cycle. The macro holds about 1,580 PSP devices (1,420
outside the array) and 160 ferroelectric capacitors. A sense-slice read (38 ns) costs 10 to 20
CPU-seconds, and a threshold sample takes 15 to 23 reads. With `rusage all` one threshold read at tt
took 19.5 s: 5.5 s to parse and expand the netlist (6,401 equations), 3.3 s for the operating point
(198 iterations) and 12.5 s for the transient (222 timepoints, 832 iterations).

## Levers measured

Each lever was measured on the same deck before and after and kept only where the bench's figures
stayed within their resolution.

| lever | deck | before | after | figures |
|---|---|---|---|---|
| KLU in the macro decks | access, tt | 138 CPU-s | 113 CPU-s | same 859 timepoints, t_access_ns and errors |
| pins driven from a source through 1 kohm (not in the power-up bench) | access, tt | 859 timepoints | 798 timepoints | t_access_ns +0.01 ns, vref_minus_v0 +1.3 mV in the margin bench |
| light level shifters on the 32 static trim pins (64 fewer MOS) | access, tt | 106 CPU-s | 100 CPU-s | same |
| operating point straight to gmin stepping (noopiter) | access, tt | 466 op iterations | 365 op iterations | same solution at five corners |
| the four above together | access, tt, run beside the base | 131 to 134 CPU-s | 86 to 93 CPU-s | as above |
| 10 ns print step in place of 2 ns | access, tt | 798 timepoints | 764 timepoints | the power-up bench stalled, so not kept |
| step held to 0.3 ns | three macro cycles, tt | 801 timepoints | 665 timepoints | same errors, needed at sf_cold |
| read one pattern and write the next in one cycle | pattern runs | 128 cycles | 80 cycles | 0 of 512 bits wrong at tt with the first sense latch; withdrawn, see below |
| trim reads stop once Q holds | patterns_trim | 99 ns a trim read | 42 ns | Q sampled 9 ns after LEN |
| threshold search from near the flip | threshold, known cases at 4 mV | 25 reads | 13 reads | same flips (tests) |
| step limit 2 ns in place of 0.3 ns | access, tt | 140 CPU-s, 1,425 timepoints | 109 CPU-s, 842 timepoints | t_access_ns 23.26 to 23.30; at sf_cold the access bench stopped with "timestep too small" at 21.8 ns (2 ns limit) and at 32.8 ns (1 ns limit), so not kept |
| three threshold reads in one ngspice process, VOVR altered between runs | threshold read, tt | 14.7 CPU-s a read | 11.6 CPU-s a read | same waveform in the first run; saves the netlist parsing, not built yet |
| second-order Gear with a 2 ns step limit, in place of the damped trapezoidal rule on 0.3 ns | access, tt and sf_cold, design before the hold delay, six runs at a time | 108.8 and 158.4 CPU-s | 109.9 and 163.5 CPU-s | t_access_ns within 0.09 ns; with the hold delay the access bench stopped at ss_cold with Gear, so the plain decks keep the trapezoidal rule |
| the same | threshold read, tt, three runs each way | median 13.37 CPU-s | 14.59 CPU-s (ratio 1.09) | line levels within 1.7 mV of a run on a 100 times tighter tolerance, against up to 14 mV; tried in the command benches of the hold-delay variant, which did not land, and not used in this design |
| vntol 10 uV in place of 1 uV, with Gear | threshold read, tt, three runs each way | | ratio 0.985 | the same decisions in the 62 of 63 reads that ran through; stalls went on, so not kept |
| four parts of 32 cycles from stated arrays, side by side, in place of one 128-cycle run | patterns_tt, tt, single signoff sim runs | one run of about 70 CPU-minutes | four parts, 79.4 CPU-minutes in all, 23.4 minutes of wall time | 0 of 512 bits wrong, 10.05 MHz; the CPU time stays, the longest run falls to a quarter |
| the three history searches side by side after the reference search | history, tt | about 25 minutes of wall time (CI run) | 12.7 minutes, 24.4 CPU-minutes | same figures and reads |
| start states on every level shifter's latch (.nodeset) | access, tt, single signoff sim runs | 23.2624 ns | 23.2624 ns | same t_access_ns; the iteration counts were not compared |
| 0.15 ns step limit in place of 0.3 ns, access and margin only | access, sf_cold, this design | stall at 132.7 ns | 25.10 ns, every bit right | kept, because 0.3 ns stalled; the CPU cost was not compared |
| 0.5 ns step limit in place of the 0.1 ns print step | decoder, tt, two runs side by side | 210.8 CPU-s | 153.5 CPU-s | WL rise 0.801 and 0.800 ns, PL rise 0.984 and 0.984 ns, OK fall 19.289 and 19.295 ns, no wrong line in either; kept |
| 0.15 ns step limit in place of 0.3 ns | power-up, the design with the `vddl_ok` that follows VDDA | stall at sf_cold at 431.25 ns; about 260 CPU-s a run in the CI run of the design before | 473 to 492 CPU-s a run at tt, ss_cold, ff_hot and fs_hot, four runs beside four others | every bit right at the five corners; kept, because 0.3 ns stalled |
| pin sources as behavioural sources on pwl(time), which set no breakpoints | first three cycles of a pattern part, tt, run beside the base | 1,506 accepted timepoints, 6,174 iterations, 132.7 s of transient | 1,221 timepoints, 5,632 iterations, 128.1 s | 3% of the time, so not kept |
| 0.5 ns step limit in place of 0.3 ns | the same three cycles | 1,506 timepoints, 6,174 iterations | 1,202 timepoints, 5,461 iterations | about 12% fewer iterations; not allowed while the step check differs on 0.5 ns at sf_cold |
| 0.15 ns step limit in place of 0.3 ns | trim reads of bit 0 at tt and bit 1 at ff_hot, the design with the copies' pull-up | stall at 31.98 and 31.94 ns | both ran through | kept for every trim read; the CPU cost was not compared |
| supply deck: rows 0 and 15 in turn, five cycles on the damped trapezoidal rule with a 0.15 ns step limit, in place of rows 0 to 5, six cycles on Gear with 0.3 ns | supply, tt, this design, two runs of each in turn, whole process | median 155.6 CPU-s | median 131.9 CPU-s (ratio 0.85) | 248.07 uA against 240.68 uA; kept, because the old deck saw neither the address order that draws the most nor the 2 uA that Gear leaves out |

The KLU-only lever was not applied to the sense slice, where it took more operating-point
iterations and other timepoints.

The read-modify-write cycle wrote the next pattern by overpowering the latch while LEN held it. With
the final sense latch the typical pattern run stopped with "timestep too small" at 3.22 us, 38 ns
into the 33rd cycle, as that write began, so the pattern runs are back to separate write and read
cycles (128).

## The CI run of this design

A whole CI run of this design (`bash .ci/run` on a fresh clone of main at the commit that removes
the trimmed patterns' pending rows, 8 cores, empty HOME) ended with exit 0 and both configurations
SIGNOFF OPEN after 3,916 s (65.3 minutes), within the 70 minutes that the plan sets. Nothing else
ran on the machine. The minutes below are the CPU time of the ngspice processes, read from `/proc`
every 2 s, so the last seconds of every process are missing and the total is a lower bound. A run
here is one ngspice process: a trim read, a pattern part, a threshold or history read. On 2 cores
the run would take at least 249 minutes.

| bench | runs | CPU-minutes | longest run, CPU-minutes | start and end, minutes into the run |
|---|---|---|---|---|
| `patterns_trim` | 40 (five corners, four trim reads and four parts each) | 271.8 | 14.0 | 0.1 to 45.3 |
| `threshold` | 743 | 114.0 | 0.4 | 4.4 to 58.9 |
| `patterns_tt` | 4 (four parts) | 51.7 | 13.1 | 0.1 to 40.3 |
| `history` | 90 | 21.9 | 0.5 | 57.4 to 65.2 |
| `powerup` | 5 | 16.1 | 3.3 | 58.0 to 62.6 |
| `decoder` | 5 | 7.3 | 1.8 | 59.7 to 63.9 |
| `access` | 5 | 6.9 | 1.5 | 55.8 to 58.1 |
| `margin` | 5 | 5.2 | 1.1 | 0.1 to 7.4 |
| `supply` | 1 | 2.4 | 2.4 | 57.3 to 59.6 |
| in all | | 497.3 | | |

The trimmed pattern runs took more CPU time than in the run before, because ss_cold and sf_cold now
run all four parts where they stopped in part 1. Up to 26 ngspice processes shared the cores while
the pattern parts ran side by side, which still breaks the plan's rule of one ngspice process a
bench. In 71 of the 672 threshold-bench reads and 2 of the 88 history reads the damped trapezoidal
rule stopped and the read ran again with tighter integration, which the plan does not allow in a
passing CI. No pattern part ran twice. The CI run of the commit before, whose pending list still
held the trimmed patterns' rows, gave the same figures and took 3,901 s.

## The CI run before the level shifter repair

A whole CI run of the design before the level shifters' outputs followed SET (`bash .ci/run` on a
fresh clone of main at the commit that cuts the trim sources while WB is high, 8 cores, empty HOME) ended with exit 0 and both configurations
SIGNOFF OPEN after 3,858 s (64.3 minutes), within the 70 minutes that the plan sets. Nothing else
ran on the machine. The minutes below are the CPU time of the ngspice processes, read from `/proc`
every 5 s, so the last seconds of every process are missing and the total is a lower bound. On 2
cores the run would take at least 234 minutes.

| bench | runs | CPU-minutes | longest run, CPU-minutes | start and end, minutes into the run |
|---|---|---|---|---|
| `patterns_trim` | 5 (ss_cold and sf_cold stopped in part 1) | 219.2 | 51.2 | 0.2 to 39.1 |
| `threshold` | 40 | 133.0 | 5.2 | 4.2 to 56.3 |
| `patterns_tt` | 1 (four parts) | 48.5 | 48.5 | 0.2 to 35.6 |
| `history` | 2 | 25.8 | 13.3 | 54.9 to 64.3 |
| `powerup` | 5 | 17.2 | 3.6 | 55.1 to 60.4 |
| `decoder` | 5 | 8.2 | 2.1 | 57.6 to 61.5 |
| `access` | 5 | 7.3 | 1.5 | 53.1 to 55.5 |
| `margin` | 5 | 5.7 | 1.2 | 0.2 to 7.5 |
| `supply` | 1 | 2.8 | 2.8 | 54.7 to 57.5 |
| in all | | 467.7 | | |

The trimmed pattern runs took about twice the CPU time of the run before. In that run fs_hot had
stopped in a trim read, and here it went through its trim reads and all four parts; the machines of
the two runs were not compared. Up to 26
ngspice processes shared the cores while the pattern parts ran side by side, which still breaks the
plan's rule of one ngspice process a bench. In 71 of the 672 threshold-bench reads and 2 of the 88
history reads the damped trapezoidal rule stopped and the read ran again with tighter integration,
which the plan does not allow in a passing CI. No pattern part ran twice.

## The CI run before the trim enable

A whole CI run of the design whose trim sources conducted in every cycle (`bash .ci/run` on a fresh clone of main, 8 cores, empty HOME) ended
with exit 0 and both configurations SIGNOFF OPEN after 2,519 s (42.0 minutes), within the 70 minutes
that the plan sets. Nothing else ran on the machine. The minutes below are the CPU time of the
ngspice processes, read from `/proc` every 5 s. The last seconds of every process are missing, which
matters most for the about 770 short reads of the threshold and history benches, so the total is a
lower bound. On 2 cores the run would take at least 147 minutes. An earlier whole run of the same
circuits and benches took 2,956 s with the same figures, and a run with the trim reads still on
0.3 ns was stopped after 13 minutes, once its trim reads at tt and ff_hot had stopped (design notes).

| bench | runs | CPU-minutes | longest run, CPU-minutes | start and end, minutes into the run |
|---|---|---|---|---|
| `patterns_trim` | 5 (ss_cold and sf_cold stopped in a part, fs_hot in a trim read) | 105.7 | 39.8 | 0.2 to 24.3 |
| `threshold` | 40 | 97.6 | 4.6 | 2.8 to 36.0 |
| `patterns_tt` | 1 (four parts) | 38.0 | 38.0 | 0.2 to 22.1 |
| `history` | 2 | 19.5 | 10.3 | 35.3 to 42.0 |
| `powerup` | 5 | 13.4 | 2.8 | 35.4 to 38.9 |
| `access` | 5 | 7.1 | 1.5 | 32.8 to 35.4 |
| `decoder` | 5 | 6.1 | 1.5 | 36.6 to 39.9 |
| `margin` | 5 | 4.3 | 1.0 | 0.2 to 3.8 |
| `supply` | 1 | 2.6 | 2.6 | 34.0 to 36.5 |
| in all | | 294.2 | | |

signoff started the six pattern runs and the margin runs at once, and each pattern run starts its
four parts side by side, so up to 23 ngspice processes shared the cores for the first 24 minutes.
That breaks the plan's rule of one ngspice process a bench, which needs the pattern runs restructured
before it can hold. A pattern part of 32 cycles took about 9.5 CPU-minutes (about 18 CPU-seconds a
cycle), against 24 to 28 CPU-minutes for the same typical deck in the CI run of the design before
the trim repair, so that run's machine was more than twice as slow for the same work, and
CPU-minutes compare only within a run. The trimmed runs at tt and ff_hot went through all their
parts. The history bench starts after the access and supply benches, behind the 40 threshold
samples, and it ends the run, 2.1 minutes after the decoder bench. In 77 of the 685 threshold reads
the damped trapezoidal rule stopped and the read ran again with tighter integration, which the plan
does not allow in a passing CI. No pattern part ran twice.

## The CI run of the trim repair

A whole CI run of the commit whose trim sources conduct in every cycle, before the copies' supply
nodes had their pull-up and the trim reads their 0.15 ns step limit (`bash .ci/run` on a clean
clone, 8 cores, empty HOME), ended with exit 0 and both configurations SIGNOFF OPEN after 3,060 s
(51.0 minutes). Nothing else ran on the machine apart from two single reads of about 30 s. The
minutes below are the CPU time of the ngspice processes, read from `/proc` every 5 s. The last
seconds of every process are missing, which matters most for the 754 short reads of the threshold
bench, so the total is a lower bound. On 2 cores the run would take at least 180 minutes.

| bench | runs | CPU-minutes | longest run, CPU-minutes | start and end, minutes into the run |
|---|---|---|---|---|
| `patterns_trim` | 5 (ss_cold and sf_cold stopped in a part) | 157.4 | 44.7 (ff_hot) | 0.2 to 30.8 |
| `threshold` | 40 | 102.4 | 5.8 | 4.1 to 43.2 |
| `patterns_tt` | 1 (four parts) | 42.9 | 42.9 | 0.2 to 28.6 |
| `history` | 2 | 21.7 | 11.4 | 42.7 to 50.9 |
| `powerup` | 5 | 15.7 | 3.2 | 43.3 to 47.3 |
| `decoder` | 5 | 7.0 | 1.7 | 45.1 to 48.7 |
| `access` | 5 | 6.4 | 1.4 | 41.2 to 43.8 |
| `margin` | 5 | 4.7 | 1.1 | 0.2 to 6.6 |
| `supply` | 1 | 2.4 | 2.4 | 42.6 to 45.0 |
| in all | | 360.7 | | |

## The CI run before the trim repair

A whole CI run of the design before it (`bash .ci/run` on a clean clone of the commit that added
the `vddl_ok` that follows VDDA, 8 cores, empty HOME) ended with exit 0 and both configurations SIGNOFF
OPEN after 6,724 s (112.1 minutes). That is within CI's 120 minutes but over the 70 that the plan
sets as the target. Nothing else ran on the machine. The minutes below are the CPU time of the
ngspice processes, read from `/proc` every 5 s, so the last seconds of each process and processes
shorter than 5 s (the loop bench among them) are missing, and the total is a lower bound. On 2
cores the run would take at least 395 minutes.

| bench | runs | CPU-minutes | longest run, CPU-minutes |
|---|---|---|---|
| `threshold` | 40 | 353.1 | 16.7 |
| `patterns_trim` | 5 (only tt went through its parts) | 190.6 | 100.8 (tt) |
| `patterns_tt` | 1 (four parts) | 97.1 | 97.1 |
| `history` | 2 | 59.5 | 32.9 |
| `powerup` | 5 | 39.8 | 8.0 |
| `decoder` | 5 | 17.6 | 4.0 |
| `access` | 5 | 15.7 | 3.3 |
| `margin` | 5 | 10.3 | 2.2 |
| `supply` | 1 | 6.5 | 6.5 |
| in all | | 790.3 | |

The power-up bench ran on a 0.15 ns step limit for the first time and took about 8 CPU-minutes a
corner, against about 4.3 in the CI run before. signoff started the history bench about 100 minutes
into the run, after the threshold samples, and it ran last. The trimmed pattern runs at ss_cold,
ff_hot, sf_cold and fs_hot stopped early (design notes).

## The CI run before that

A whole CI run of the design before the `vddl_ok` repair (`bash .ci/run` on a clean clone, 8 cores,
empty HOME) ended with
exit 0 and both configurations SIGNOFF OPEN after 7,405 s (123.4 minutes), with 770.5 CPU-minutes of
user and system time. That is over the 120 minutes that CI may take, and over the 90 that we budget.
On 2 cores it would take at least 385 minutes. One ngspice process more (the crossed corners of
`doc/corners.md`) shared the machine for its first hour. The minutes of each bench below are the CPU time of its ngspice processes, read from
`/proc` every 10 s. Processes that ended in the first 11 minutes were not read (about 20 trim reads
and the first threshold reads), so the table sums to less than the run's total.

| bench | runs | CPU-minutes | longest run, CPU-minutes |
|---|---|---|---|
| `threshold` | 40 | 250.0 | 11.7 |
| `patterns_trim` | 5 (ss_cold, sf_cold and ff_hot stopped early) | 193.2 read, tt and fs_hot | 111.4 (four parts, tt) |
| `patterns_tt` | 1 (four parts) | 105.9 | 105.9 |
| `history` | 2 | 35.8 | 18.1 |
| `decoder` | 5 | 28.2 | 6.4 |
| `powerup` | 5 | 21.7 | 5.0 |
| `access` | 5 | 16.1 | 5.0 |
| `supply` | 1 | 6.0 | 6.0 |
| `margin` | 5 | 4.2 read | 4.2 |
| read in all | | 661.1 | |

A pattern part costs 24 to 28 CPU-minutes, about 45 to 50 CPU-seconds a cycle, on a machine that
ran 20 to 26 ngspice processes on its 8 cores. signoff started the benches in the order of their
first rows, the locked rows first, so the history bench started 95 minutes into the run, behind
the 40 threshold samples, and ran alone at the end for 25 minutes. Its three history searches now
run side by side after the reference search, and its row stands first among the project rows, so
it starts right after the supply bench. Those two changes were made after this run, so their
effect on the whole run is not measured. A single `signoff sim` run of the history bench at tt
with them took 12.7 minutes of wall time and 24.4 CPU-minutes, partly beside the end of the CI run, and gave the CI run's figures (0.14, 9.30 and 7.26 mV in 43 reads, two of them run again).

The 90-minute budget is missed. The largest shares are the threshold samples (6.3 CPU-minutes a
sample, against the 4 that the plan books) and the pattern parts. The levers left are one ngspice
process a threshold sample and a step limit looser than 0.3 ns in the pattern parts, which needs a
decision that gives the same bits on every step (the access bench at sf_cold stalled on 0.3 ns
with this design, so the access and margin benches run on 0.15 ns).

## CI runs of the steered variant, which did not land

The landed design passed CI on its own machine in 5,158 s (86.0 minutes). Two whole CI runs of the
variant with the steered sense path were started on this machine (8 cores, clean clone, empty HOME)
and stopped before their end, so they give no total. The first, with the new `vddl_ok`, was stopped
after 62 minutes, when its static-supply decks had lost their operating points (design notes). By then its
ngspice processes had used 500.8 CPU-minutes, 334.0 of them in the trimmed pattern bench, whose trim
reads each spent 5 to 18 minutes before their operating points failed. The second, with the landed
`vddl_ok`, used 341.1 CPU-minutes in its first 43.5 minutes (7.8 CPU-minutes a minute): 219.1 in
the trimmed pattern bench, 73.8 in the typical one, 34.4 in 5 threshold samples and 13.9 in the five
margin runs. With four of the five trimmed pattern runs going through all their parts, the coupling
bench (45 CPU-minutes), the planted fault (about 17) and one-process threshold samples (about 4.3
CPU-minutes each), we estimate the variant's whole run at 900 to 1,000 CPU-minutes, about 115 to 130
minutes here and close to CI's 120 minutes on its own machine. The variant needs a cut of that order
before it can land. On 2 cores it would take at least 450 minutes.

The third whole CI run of the steered variant ran to its end on this machine in 7,364 s
(122.7 minutes) and failed (design notes). Its ngspice processes used 937 CPU-minutes, read from
`/proc` every 5 s:

| bench | runs | CPU-minutes | longest run, CPU-minutes |
|---|---|---|---|
| `patterns_trim` | 5 (ss_cold and sf_cold stopped in a part) | 394.2 | 112.5 (four parts, tt) |
| `threshold` | 40 (one timed out) | 273.3 | 17.8 |
| `patterns_tt` | 1 (four parts) | 96.0 | 96.0 |
| `history` | 2 (tt stopped) | 41.7 | 35.5 |
| `coupling` | 5 | 36.4 | 9.8 |
| `powerup` | 5 | 25.8 | 5.5 |
| `access` | 5 | 18.1 | 5.5 |
| `decoder` | 5 | 17.4 | 4.1 |
| planted fault (`access`) | 5 | 16.8 | 3.6 |
| `margin` | 5 | 11.2 | 4.1 |
| `supply` | 1 | 6.4 | 6.4 |
| in all | | 937.3 | |

On 2 cores it would take at least 470 minutes. The threshold samples cost 6.8 CPU-minutes each,
against 4.3 in single runs, because a read that stalls on the trapezoidal rule runs again on Gear,
and at tt most reads did. The three trimmed pattern runs that went through cost 103.3 (ff_hot), 107.2 (fs_hot) and
112.5 (tt) CPU-minutes, the one stopped at ss_cold 63.5. Both cuts the variant needs are in the sense decision itself: a latch that does not stall as
it fires, so that no read runs twice, and a decision that gives the same bits on a looser step.

## Earlier CI runs

The CI run of the design before this one (the last landed) passed in 5,309 s (88.5 minutes) with
624 CPU-minutes; its trimmed pattern runs at ff_hot, sf_cold and tt stopped at their operating
points. A CI run of the earlier hold-delay variant took 7,526 s (125.4 minutes) and 863 CPU-minutes,
and that variant did not land.
