# CPU time

Every figure here is wall time of one ngspice process on one thread, taken while other simulations
shared the machine's 8 cores, so it reads high against an idle machine.

## Measured

| run | what it simulates | time | load |
|---|---|---|---|
| two-cycle macro deck (write, read), gear, reltol 1e-3, tt | whole macro, about 1,680 PSP devices and 160 ferroelectric capacitors | 46 s, about 20 s a cycle | 4 other runs |
| same deck, later circuit (LV complement in the level shifters, gate-driven pins), gear | same | 69 s, about 34 s a cycle; 1,870 Newton iterations a cycle | 11 other runs |
| first three cycles of the trimmed pattern deck at sf_cold, trap | same | about 36 s a cycle (gear: about 78 s a cycle, and it stalled) | 11 other runs |
| trim read in `patterns_trim`, one full cycle with its operating point, gear | same | 60 to 110 s | 11 other runs |
| one sense slice read, 36 ns, tt, gear | sense slice, about 650 PSP devices | 7.0 s, of which 1.6 s is the operating point | 2 other runs |
| `threshold` sample at ss_cold | 1 midpoint read, 4 trim reads, two searches | 23 and 37 slice reads, about 7 min | 9 other runs |

## The CI run

The whole CI run (`bash .ci/run` on a fresh clone, 8 cores) took 80 minutes. Its typical pattern
run took 55 minutes for 128 cycles, about 26 s a cycle with all 8 cores busy, and the threshold
samples took 20 to 38 slice reads each. The order in the configuration did not hold: signoff ran
the threshold samples beside the pattern runs and the short benches last.

## Budget for CI

| bench | runs | CPU each | CPU in all |
|---|---|---|---|
| `patterns_trim` | 5 corners | 4 trim cycles and 128 pattern cycles, about 65 min | 325 min |
| `patterns_tt` | tt | 128 cycles, about 60 min | 60 min |
| `threshold` | 5 corners x 8 samples | about 7 min | 280 min |
| `margin`, `access`, `supply`, `powerup`, `decoder`, `fe_loop` | 5 corners each, `supply` and `fe_loop` tt only | 1 to 5 min | about 60 min |

That is about 725 CPU-min, or about 90 min on 8 cores. The CI run above took 80 minutes, close to
the 90 minutes that CI may take, so the next change must buy time before it adds runs. The pattern benches have `minutes = 110` and the threshold
samples `minutes = 60`. The untrimmed patterns at every corner would add about 5 CPU-hours, so they
are the make target `make untrim` and stay out of CI.
