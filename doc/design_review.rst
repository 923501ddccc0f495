Design review
=============

The plan was reviewed before design began by reviewers who had only the specification and the plan.
Each row below is a fault they showed with a worked case, the fix now in the design, and the run
that covers it. Rows 9 and 10 come from a second reading of the plan. A row whose cover is a
pending row is not shown yet.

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
       SEN. Bitline, reference, V1 and V0 are taken at the decision (LEN).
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
