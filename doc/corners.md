# Crossed corners

The five locked corners pair slow transistors with slow passives and fast with fast. We also ran
each block's shortest bench once at three crossings that those corners leave out. The runs are
outside CI, made by `make corners` (`scripts/crossed_corners.py`), one `signoff sim` run a bench and
corner on the schematic of this design, with the kit's device models at the corner given. Each run
takes one core and a folder of its own under `build/corners/runs/`. `CORNERS_JOBS` sets how many
go side by side, one unless it is set.

| corner | MOS | passives (res, cap, hbt) | VDDA | VDDL | temperature |
|---|---|---|---|---|---|
| ss_cold_passives_bcs | ss | bcs | 3.0 V | 1.08 V | -20 C |
| ff_hot_low_supply | ff | bcs | 3.0 V | 1.08 V | 85 C |
| ff_hot_passives_wcs | ff | wcs | 3.6 V | 1.32 V | 85 C |

Slow, cold and low supplies together is the locked corner ss_cold, which CI runs. The macro's own
blocks (level shifters, decoder, sense path, latches, writeback) are covered by the access and
decoder benches. The level shifter, trim shifter, `vddl_ok` and array have block benches of their
own (`benches/blocks/`), run here without their own temperature and supply lines, which the corner
sets.

## Results

| bench | figure | ss_cold_passives_bcs | ff_hot_low_supply | ff_hot_passives_wcs |
|---|---|---|---|---|
| access | WL rise to Q (ns), at most 30 | 25.70 | 25.82 | 25.47 |
| access | bits wrong | 0 | 0 | 0 |
| decoder | lines at the wrong level | 0 | 0 | 0 |
| decoder | WL and PL rise (ns) | 1.32, 1.54 | 0.92, 1.11 | 0.65, 0.82 |
| level shifter | OUT with VDDL off, IN high (V) | 0.052 | 0.030 | 0.026 |
| level shifter | VDDL at which OUT follows IN (V) | 0.897 | 0.761 | 0.810 |
| level shifter | worst delay (ns) | 1.69 | 1.36 | 1.09 |
| trim shifter | OUTB active, 3.6 V (V) | 0.000 | 0.000 | 0.000 |
| trim shifter | OUTB rise, 3.6 V (ns) | 14.08 | 3.18 | 2.25 |
| vddl_ok | rising and falling trip (V) | 0.866, 0.752 | 0.728, 0.586 | 0.777, 0.621 |
| vddl_ok | OK before VDDL, and with VDDL floating (V) | 0.078, 0.078 | 0.120, 0.119 | 0.144, 0.144 |
| array | bitline midpoint above the HV NMOS threshold (V) | 0.085 | 0.292 | 0.339 |
| array | V1 below the access device's pass limit (V) | 0.873 | 1.085 | 1.589 |

The access runs at ss_cold_passives_bcs were made on the 0.3 ns step limit that the access bench
used then, the others on its present 0.15 ns. Every measure of every block bench found its event
(measure_failures 0).

## What missed

- The array at slow transistors with fast passives puts the bitline midpoint only 85 mV above the
  HV NMOS threshold (Vth 0.690 V, midpoint 0.775 V), against the 0.15 V that the plan's budget
  keeps at ss_cold. The fast MIM capacitors lower V1 and V0 (1.116 V and 0.435 V in the bare array)
  while the slow NMOS keeps its threshold. The access bench at the same corner still read every bit
  right, so no row fails there, but the converters run closer to weak inversion than budgeted. The
  case stands on the pending list until a bench row covers it.
- `vddl_ok`'s falling trip (0.586 to 0.752 V) lies below the VDDL at which a level shifter's OUT
  starts to follow its input (0.761 to 0.897 V) at all three corners, the widest gap at fast, hot
  and low supplies. While VDDL falls between the two, OK holds the shifters enabled after they
  stop following their pins. The power-up bench, which would show what that does to the array,
  was not run at the crossed corners, and the same comparison was not made at the locked corners.
  The case stands on the pending list with the open `vddl_ok` repair.

Nothing else missed. The trim shifter's 14 ns rise at slow transistors and fast passives is
within the block's 15 ns aim, and the codes are static during a read.
