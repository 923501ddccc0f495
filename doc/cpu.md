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
| the same | threshold read, tt, three runs each way | median 13.37 CPU-s | 14.59 CPU-s (ratio 1.09) | line levels within 1.7 mV of a run on a 100 times tighter tolerance, against up to 14 mV; kept for the command benches on the branch `sense-hold-delay` |
| vntol 10 uV in place of 1 uV, with Gear | threshold read, tt, three runs each way | | ratio 0.985 | the same decisions in the 62 of 63 reads that ran through; stalls went on, so not kept |

The KLU-only lever was not applied to the sense slice, where it took more operating-point
iterations and other timepoints.

The read-modify-write cycle wrote the next pattern by overpowering the latch while LEN held it. With
the final sense latch the typical pattern run stopped with "timestep too small" at 3.22 us, 38 ns
into the 33rd cycle, as that write began, so the pattern runs are back to separate write and read
cycles (128).

## The CI run

The whole CI run of this design (`bash .ci/run` on a fresh clone, 8 cores) ran the read-modify-write
pattern runs, whose typical run stopped at 3.22 us and whose trimmed runs stopped at their operating
points or trim reads, so their times below are short. The minutes of each bench's runs come from the
times of their run folders, one ngspice thread a run, so they stand for CPU-minutes.

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| `threshold` | 30 of 40 when counted | 204 (about 6.8 a sample) | 11.7 |
| `patterns_tt` | 1 | 24.5, stopped at cycle 33 | 24.5 |
| `patterns_trim` | 5 | 27.2, every run stopped early | 7.8 |
| `margin` | 5 | 8.6 | 2.6 |

The 128-cycle pattern runs cost about 33 CPU-seconds a cycle, about 70 CPU-minutes each. With the
40 threshold samples (about 270 CPU-minutes), the typical pattern run, the history bench at two
corners (about 30) and the short benches (about 110, the power-up bench at five corners the largest),
a CI run whose trimmed pattern runs stop early needs about 500 CPU-minutes. That is about 65 to 75
minutes on 8 cores and about 250 minutes on 2 cores, over the 120 minutes that CI may take there.
A trimmed pattern run that converges adds about 70 CPU-minutes for each corner. The threshold
samples are now the largest share, because each takes 15 to 23 slice reads.

## The CI run of this design

A whole CI run of this design (`bash .ci/run` on a clean clone, 8 cores, empty HOME) passed in
5,309 s (88.5 minutes) with 37,431 CPU-seconds of user time (624 CPU-minutes). Its trimmed
pattern runs at ff_hot, sf_cold and tt stopped early, as before, and the run at ss_cold was the
last to end. That is about 312 minutes on 2 cores, over the 120 that CI may take there.

## A CI run of the hold-delay branch

The branch `sense-hold-delay` (hold latches loaded 3 ns after LEN, modify cycles, pattern runs in
two parts of 48 cycles retried on half the step after a stall, and a run on Sparse where KLU's
operating point fails) was run as a whole CI on a clean clone on 8 cores and stopped after 52
minutes. By then four of the six pattern runs had stalled in their first part and restarted it on a
0.15 ns step, at about 63 CPU-seconds a cycle on the loaded machine against about 45 on 0.3 ns, and
only 18 of the 40 threshold samples had started, on the two cores that the pattern runs left. With
all five trimmed pattern runs running to their end, and their retries, that run was heading for
about 900 CPU-minutes and about 140 minutes on 8 cores, so the branch is not in this design.

## A CI run of the hold delay with Gear

A whole CI run of the branch `sense-hold-delay` at its commit 124ee1a (hold delay, Gear in the
command benches; `bash .ci/run` on a clean clone, 8 cores, empty HOME) ended with exit 0 and both
configurations SIGNOFF OPEN, after 7,526 s (125.4 minutes), with 51,782 CPU-seconds of user time
(863 CPU-minutes). That is over the 120 minutes that CI may take, so that design is not landed. The
five trimmed pattern benches and the typical one held six of signoff's eight job slots for most of
the run, each with two ngspice runs side by side, so the threshold samples ran two at a time for the
first hour, and the history bench started only after 103 minutes and set the end. Five pattern runs
stalled and ran again with the trapezoidal rule (about 35 CPU-minutes each): both at ff_hot, whose
reruns ran through, and both at sf_cold and one at ss_cold, whose reruns stalled too. On 2 cores the
run would take over seven hours.
