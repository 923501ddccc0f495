# Crossed corners

The five locked corners pair slow transistors with slow passives and fast with fast. We also ran
each block's shortest bench once at three crossings that those corners leave out. The runs are
outside CI, made by `make corners` (`scripts/crossed_corners.py`), one `signoff sim` run a bench and
corner on the schematic, with the kit's device models at the corner given. Each run
takes one core and a folder of its own under `build/corners/runs/`. `CORNERS_JOBS` sets how many
go side by side, one unless it is set.

| corner | MOS | passives (res, cap, hbt) | VDDA | VDDL | temperature |
|---|---|---|---|---|---|
| ss_cold_passives_bcs | ss | bcs | 3.0 V | 1.08 V | -20 C |
| ff_hot_low_supply | ff | bcs | 3.0 V | 1.08 V | 85 C |
| ff_hot_passives_wcs | ff | wcs | 3.6 V | 1.32 V | 85 C |

Slow, cold and low supplies together is the locked corner ss_cold, which CI runs. The macro's own
blocks (level shifters, `vddl_ok`, decoder, sense path, latches, writeback) are covered by the
access, decoder and power-up benches. The level shifter, trim shifter, `vddl_ok` and array have
block benches of their own (`benches/blocks/`), run here without their own temperature and supply
lines, which the corner sets.

## Results

All runs below are of an earlier design, before the level shifters' outputs followed SET and the
decoder's input devices were made smaller, and before the trim sources were cut while WB is high,
whose trim sources conducted in every cycle and whose copies' supply nodes have their pull-up, made
together by one `make corners CORNERS_JOBS=8` run (schematic). They were not run again on this
design, so the level shifter, access, decoder and power-up figures below are not of its circuits.
The access, decoder and power-up figures are those of the runs before both repairs to the digits
shown, and the block benches, whose circuits did not change between those designs, gave the same
figures.

| bench | figure | ss_cold_passives_bcs | ff_hot_low_supply | ff_hot_passives_wcs |
|---|---|---|---|---|
| access | WL rise to Q (ns), at most 30 | 25.70 | 25.82 | 25.47 |
| access | bits wrong | 0 | 0 | 0 |
| decoder | lines at the wrong level | 0 | 0 | 0 |
| decoder | WL and PL rise (ns) | 1.31, 1.53 | 0.92, 1.11 | 0.65, 0.82 |
| power-up | WL and PL peak while VDDL is absent (V), at most 0.3 | 0.220 | 0.149 | 0.152 |
| power-up | bits wrong of 24 after power-up and after VDDL returns | 0 | 0 | 0 |
| level shifter | OUT with VDDL off, IN high (V) | 0.051 | 0.030 | 0.026 |
| level shifter | lowest VDDL that OUT follows, OK held high (V) | 0.925 | 0.725 | 0.750 |
| level shifter | worst delay (ns) | 1.69 | 1.36 | 1.09 |
| trim shifter | OUTB active, 3.6 V (V) | 0.000 | 0.000 | 0.000 |
| trim shifter | OUTB rise, 3.6 V (ns) | 14.08 | 3.18 | 2.25 |
| vddl_ok | rising and falling trip (V) | 0.863, 0.766 | 0.739, 0.612 | 0.792, 0.650 |
| vddl_ok | OK at 90% after VDDL's 20 ns return starts (ns) | 25.5 | 23.7 | 21.1 |
| vddl_ok | highest OK during 1 us, 20 ns and 5 ns VDDA ramps (V) | 0.008 | 0.008 | 0.008 |
| vddl_ok | OK edges on the slow VDDL ramp | 2 | 2 | 2 |
| array | bitline midpoint above the HV NMOS threshold (V) | 0.085 | 0.292 | 0.339 |
| array | V1 below the access device's pass limit (V) | 0.873 | 1.085 | 1.589 |

Every measure of every block bench found its event (measure_failures 0).

## What missed

- The array at slow transistors with fast passives puts the bitline midpoint only 85 mV above the
  HV NMOS threshold (Vth 0.690 V, midpoint 0.775 V), against the 0.15 V that the plan's budget
  keeps at ss_cold. The fast MIM capacitors lower V1 and V0 (1.116 V and 0.435 V in the bare array)
  while the slow NMOS keeps its threshold. The access bench at the same corner still read every bit
  right, so no row fails there, but the converters run closer to weak inversion than budgeted. The
  case stands on the pending list until a bench row covers it.
- With OK held high, the earlier level shifter stopped following its pin below 0.725 to 0.925 V of
  VDDL, above the falling trip of `vddl_ok` (0.612 to 0.766 V). While VDDL falls between the two, a
  shifter holds the state of its last cycle instead of being forced inactive. The same holds at the
  locked corners for the level shifter of this design, which follows down to 0.694 to 0.898 V
  against trips of 0.63 to 0.78 V (block benches at the five corners, schematic). The power-up
  bench loses VDDL in an idle cycle and reads every bit right after it, at all eight corners on the
  earlier design and at the five locked corners on this one (CI run, schematic). A trip
  above the follow level would put the rising trip within about 30 mV of the 1.08 V minimum at
  ss_cold, so the case stays on the pending list. An earlier run of these corners compared the
  falling trip with the VDDL at which OUT first rose with IN high, which the rising OK gates, so it
  did not measure the shifter itself.

  We tried to lift both trips above the follow level on `vddl_ok`'s block bench (schematic). With
  the sense device at 0.8 um x 4 um in place of 1 um x 1 um and a third of a load unit for the
  hysteresis in place of two, the falling trip sat above the follow level at the six corners run
  (0.945 V at tt, 0.977 V at ss_cold, 1.041 V at sf_cold, 0.898 V at ff_hot, 0.829 V at fs_hot and
  0.816 V at ff_hot_low_supply), but the rising trip reached 1.136 V at sf_cold, above the 1.08 V
  minimum, so OK would never rise there. Weaker and stronger sense devices (0.6 um x 4 um, 1 um x 3
  um, 0.6 um x 2 um) moved both trips together. The detector trips about 60 mV higher at sf_cold
  than at ss_cold, while the earlier shifters followed to 0.925 V at both, because its load current
  follows VDDA. An operating point of the detector with VDDL at 0 V gave 1.02 uA at ss and 3.0 V,
  1.08 uA at sf and 3.0 V, and 1.65 uA at sf and 3.6 V, all at -20 C. A trip that fits between the
  follow level and 1.08 V at every corner needs a load current that does not follow VDDA, which is a
  reference with its own start-up, so none of these sizes is kept.

Nothing else missed. The trim shifter's 14 ns rise at slow transistors and fast passives is
within the block's 15 ns aim, and the codes are static during a read.
