Design review
=============

The plan was reviewed before design began by reviewers who had only the specification and the plan.
Each row below is a fault they showed with a worked case, the fix now in the design, and the run
that covers it. Rows 9 and 10 come from a second reading of the plan, rows 11 to 13 from the runs
of the first landing, rows S1 to S5 from a reading of the revised sense plan, rows R1 to R7 from a
review of the second landing's netlists and waveforms, rows R8 and R9 from runs of the supply bench
on all-ones rows, and rows P1 to P5 from a reading of the third revision of the plan. A row whose
cover is a pending row is not shown yet, and a row marked open has no repair in the design yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At about 14 to 23 CPU-s a macro cycle, eleven 128-cycle pattern runs and 40 threshold samples
       need about two hours on 8 cores, and one pattern run passes a 30-minute run limit.
     - blocker
     - The CPU time of one macro cycle and one slice read is measured (``doc/cpu.md``) and every
       bench's ``minutes`` is set from it. Threshold and trim run on the sense slice, each read a
       short transient from a stated cell state. The untrimmed pattern run is a make target.
     - ``doc/cpu.md``; the ``minutes`` of each bench in ``signoff/nyacs.toml``
   * - 2
     - A PMOS converter with its source at VDDA runs near 1.6 V of overdrive, so 1% of current is
       8 mV at the input. Sized for speed the sigma is about 35 mV, sized for matching the shared
       line settles in about 20 ns.
     - blocker
     - NMOS converters in moderate inversion at Vref, gate on the bitline and source at ground, and
       one PMOS cascode mirror carrying the reference copy, so the shared line is about 0.1 pF.
     - ``threshold`` (threshold_untrimmed, threshold_trimmed), ``supply``
   * - 3
     - LSB sinks biased from the shared line add about 200 fF to it, so the reference copy is about
       5% low at LEN, about 40 mV, and drifts with temperature.
     - major
     - The trim sources have their own gate line, made by a diode fed from a 1/8 reference unit.
     - ``threshold`` (threshold_trimmed)
   * - 4
     - A reference line 0.5 fF lighter than a data line moves Vref about 9 mV, the short switch
       injects about 15 mV that the data lines never see, and a sign search leaves one LSB. The sum
       is about 38 mV against 25 mV.
     - blocker
     - Every bitline carries the same ``bl_io`` stack, with a half-size dummy of the short switch on
       each data line. The short switch is a CMOS transmission gate.
     - ``margin``; ``threshold`` (threshold_trimmed)
   * - 5
     - Writeback during a trim read drives the joined lines to each column's decision, so the next
       bit is decided up to 0.33 V from the midpoint.
     - major
     - The bitlines join the bus only inside the REFS window (``ov_ctrl``), never during writeback or
       discharge, and the trim row is stated or rewritten as a checkerboard before each trim read.
     - ``patterns_trim``; ``threshold``
   * - 6
     - Q was valid only from LEN to PRE and the logic clocked at the cycle edge, so every decision
       was the reset value.
     - blocker
     - An output hold latch in ``sense_latch`` keeps Q from one LEN to the next. Benches sample Q
       97 ns into the cycle, after PRE has risen.
     - ``patterns_tt`` (every read is sampled after PRE)
   * - 7
     - With the bitline held from VOVR and the reference floating, the flip is found at Vref plus
       the reference's kick from the converters.
     - major
     - OVEXT forces the data bitlines only from 10 to 17 ns and releases them before the short and
       SEN. Bitline, reference, V1 and V0 are taken as the converter gates join the lines at SEN
       (row 12), the levels that the comparison uses.
     - ``threshold``
   * - 8
     - Without VDDL the level shifters settle by mismatch, so WL and PL can rise and erase a row.
       Each analysis also starts the ferroelectric model at Q = 0.
     - major
     - ``vddl_ok`` holds every level shifter inactive while VDDL is low. The model takes ``p0``,
       which holds at the operating point, and every bench writes or states what it reads.
     - ``powerup`` (powerup_quiet, powerup_data); ``tests/test_fecap.py``
   * - 9
     - A decoder that ignores A1, A2 or A3 passes all four patterns, because rows n and n+8 (or
       n+2, n+4) hold the same byte in each of them.
     - major
     - A decoder bench steps all 16 addresses and requires that only the addressed WL and PL rise.
     - ``decoder`` (decoder_lines, decoder_addresses)
   * - 10
     - An interlock that joins the bitlines to the bus only while REFS is high disables OVEXT,
       whose window (10 to 17 ns) ends before REFS. Raising REFS early instead joins RBL and RBLB
       to VOVR too, and no flip exists.
     - major
     - Only OVREF is gated by REFS. OVEXT closes the eight data-line switches alone, while PRE and
       WB are low, and RBL and RBLB stay driven by their cells (``ov_ctrl``).
     - ``threshold``
   * - 11
     - A slice read at tt that starts with PG at 0 V, as after power-up, pushed SENP to 3.0 V by LEN
       with the bitline at the midpoint, and the same read with PG preset read a 1 with the bitline
       55 mV below Vref. The decision followed the bias lines' start, and a passive tag powers up
       for almost every read.
     - blocker
     - Replica units on NB hold PG, PC and TG near their read levels between reads. CLAMP holds SENP
       and DATA at a stiff replica of the PC level until the mirror has settled, an equalizer lets go
       after the clamp switches, and the decision integrates from 28 ns to LEN at 31 ns. The copy's
       inner node rests on SENP, so it starts every read from the same level. Columns still decide on
       each other's data near their flips (design notes).
     - ``history`` (threshold_history), ``powerup`` (powerup_data), ``threshold``
   * - 12
     - The converter gate loads a line with 7.6 fF at 0.5 V and 18.4 fF at 1.5 V, so the shorted
       pair landed above (V1+V0)/2, and the SEN edge kicked the reference pair more than the data
       lines. RBL sat 25 mV above the midpoint at LEN at tt.
     - major
     - Each converter gate joins its line through one switch at SEN, after the short, and rests at
       NB before it. A 12.6 fF MIM capacitor on every line takes the gate's place, and the lines are
       read as the gates join them.
     - ``threshold`` (reference_offset)
   * - 13
     - The first landing's CI took 80 minutes on 8 cores, about 725 CPU-minutes, against 120 minutes
       on a machine that may have 2 cores.
     - blocker
     - KLU in the macro decks, pins driven through 1 kohm outside the power-up bench, light trim-pin
       level shifters, trim reads that stop at 42 ns, threshold searches that start near the flip.
       Pattern runs that read one pattern and write the next in one cycle were withdrawn (design
       notes). The whole CI still takes well over 60 minutes on 8 cores (``doc/cpu.md``).
     - ``doc/cpu.md``
   * - S1
     - With only the levers that had a figure, the 725 CPU-minutes became about 459, about 230 minutes
       on 2 cores.
     - blocker
     - Only levers measured on the same deck count, and every landing records its CPU-minutes and
       the time that predicts a 2-core run.
     - ``doc/cpu.md``
   * - S2
     - SENP and its twin shorted to each other alone fall at about 0.16 V/ns on a clear 1 and reach
       ground before the release, so the latch decides on its own offset.
     - blocker
     - Both nodes are clamped to the replica level M through matched switches, and the replica
       (19 uA) absorbs the net column current. M and the two nodes fall for a clear 1, but equally.
     - ``patterns_tt``, ``margin``, ``threshold``
   * - S3
     - A trim read that kept OVREF on through SEN averaged the lines' kicks, and a search that keeps
       a bit on a 1 ends up to one LSB on one side of the flip.
     - major
     - OVREF lets go 2.5 ns before SEN, and OVR falls from a gate matched to OVD's, so every line
       takes its own kick. The half-LSB offset of the plan was not built, because it applies alike
       in the trim read and in a read and cannot centre the residual, which stays within one LSB.
     - ``threshold`` (threshold_trimmed)
   * - S4
     - The plan's text joined the bitlines to the bus only while REFS was high, which disabled OVEXT.
     - major
     - Only OVREF is gated by REFS (row 10).
     - ``threshold`` (forcing_data_lines, forcing_spares_reference)
   * - S5
     - A converter gate small enough to remove the Vref imbalance (about 0.65 um2) has a column sigma
       of about 9.3 mV, and 4.5 sigma exceeds the 4-bit trim.
     - major
     - The converter keeps its 2 um x 2 um gate. The imbalance is removed by joining the gates after
       the short (row 12).
     - ``threshold`` (threshold_untrimmed, reference_offset)
   * - R1
     - At ss_cold, with every line 10.6 mV below RBL, the five columns whose hold latch started with
       HN high read 1 and the three with HN low read 0. The hold latch's input switches closed at LEN
       and its last state lifted DATA through the input device while the latch decided.
     - blocker
     - ``hold_delay`` raises LENH about 2 ns after LEN, once the latch has resolved, and closes the
       hold latches' input switches with it. Keepers on KEEP hold the nodes below those switches at
       ground until then. Slice and trim reads state every hold latch at Q = 0 before the first read.
     - ``history`` (after_zeros_shift_mv, threshold_history); ``access`` (read_access)
   * - R2
     - SEN switches the trim sources and copies at their supply side, so TG moves by 0.2 to 0.3 V
       with the code and the upper half of the trim is dead at ss_cold.
     - blocker
     - The trim sources conduct from WB's fall, 45 ns before SEN, to WB's rise after the decision,
       and SEN only opens the switch that takes their current to YB between reads, so TG no longer
       moves with the code at SEN. The copies are still enabled at SEN at their supply side.
     - ``threshold`` (threshold_trimmed); design notes
   * - R3
     - With column 0 at its flip and the other seven 150 mV away, column 0 moved by 13.4 mV (tt) and
       9.3 mV (ss_cold) at the gate through TG and PC.
     - major
     - The copies' cascodes and the trim sources' new cascodes take their gate from their own
       decoupled bias line PK, and the trim outputs sit behind those cascodes. On a block deck of the
       column block, column 0's flip moved 0.94 mV (tt) and 0.31 mV (ss_cold) at the gate with its
       neighbours 150 mV above against below. The threshold test still forces every data line, so
       the own row ``column_coupling`` of finding P1 is not built.
     - design notes; pending (column_coupling)
   * - R4
     - M follows PC down to 0.60 V at ss_cold, so the NMOS pair of the latch barely conducts while
       the PMOS pair decides, and SENP and DATA carry 15.3 and 11.9 fF.
     - major
     - Open. A first look at ss_cold found the common mode near 0.54 V before LEN and SENP rising
       0.93 to 0.94 of DATA's rise at LEN.
     - design notes
   * - R5
     - CLAMP's edge pulls NB 120 mV down through the clamp replicas, and its 4 uA feed leaves every
       held line tens of millivolts off at the next SEN.
     - major
     - The clamp replicas hang on their own bias NC, and NB is a stiffer diode with a MIM capacitor.
       The cold starts of the history bench read after a stated power-up wait of two idle cycles.
       The copies' supply nodes, which floated while SEN was low and sat below ground after a start
       from VDDA, are held by a weak pull-up from any start.
     - ``history`` (cold_0v_shift_mv, cold_vdda_shift_mv, threshold_history)
   * - R6
     - The access bench at sf_cold read 8 wrong bits on a 0.5 ns step limit and every bit right on
       0.15 and 0.3 ns.
     - major
     - Open. With the hold delay the same 0.5 ns deck stops with "timestep too small" as the
       latches fire, so the step limit stays at 0.3 ns.
     - design notes
   * - R7
     - Device evaluation is 86% of a transient, and with all five trimmed pattern runs converging the
       CI would take about 830 CPU-minutes.
     - blocker
     - Pattern runs in four 32-cycle parts from stated arrays, run side by side, and the level
       shifters' start states in the macro decks, with one run again on Sparse where KLU finds no
       operating point. One ngspice process a threshold sample is not built.
     - ``doc/cpu.md``
   * - R8
     - Trim sources conducting in every cycle fed latched sense nodes after the decision: reads of
       all-ones rows drew 250.92 uA at tt.
     - minor
     - A WB-gated, buffered enable cuts the sources from 37 to 75 ns.
     - ``supply`` (read_current, all-ones rows)
   * - R9
     - Shifters drove address complements from latch nodes, and shifted WB fell after PRE rose: rows
       0 and 15 in turn drew 260.06 uA.
     - minor
     - Shifter outputs follow SET; smaller decoder input devices.
     - ``supply`` (read_current, rows 0 and 15)
   * - P1
     - The threshold test forces all eight data lines, so no row measures a column's shift with its
       neighbours at V1 or V0.
     - major
     - Open. The test that forces only the columns whose D is 1, and its row ``column_coupling``,
       are not built.
     - pending (column_coupling)
   * - P2
     - The trim logic on the cycle clock cannot place OVREF's edge at 17.5 ns.
     - major
     - The logic will drive a cycle-long trim-read level and the macro joins the lines inside the
       strobes' window. Not built yet, with the trim logic.
     - pending (trim_logic)
   * - P3
     - The trimmed pattern run was taken to trim at the corner.
     - none
     - Did not hold. Each trim read runs at 25 C and 3.3 V on the corner's process.
     - ``patterns_trim`` (trim_temp_c)
   * - P4
     - Settling NB from a rail to 1 mV in 20 ns needs about 40 uA, over the supply budget.
     - major
     - Rail starts are power-up starts, and the lines settle within the power-up wait of two idle
       cycles. Within a cycle each line recovers from its own edges.
     - ``history`` (cold starts after the wait); ``supply`` (read_current)
   * - P5
     - 813 pattern cycles at 24 CPU-s a cycle are 325 CPU-minutes against the 250 booked.
     - minor
     - The pattern line is booked at 300 CPU-minutes. The measured cost is in ``doc/cpu.md``.
     - ``doc/cpu.md``
