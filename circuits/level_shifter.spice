.subckt level_shifter IN OUT OUTB OK VDDL VDDA VSS

* INPUTS
XMin LAT IN TAIL VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.08 V of gate drive at ss_cold must overcome XMpa
XMen TAIL OK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ full gate drive, costs XMin little
XMinb SET INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMin, so SET falls as soon as the pin falls

* INPUT COMPLEMENT
* A common-gate complement input with its source on IN saves this inverter, but it puts latch
* current on the pin node, and ngspice then stalled on that node at ss_cold and sf_cold.
XMip INB IN VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ drives one HV gate
XMin_lv INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives one HV gate

* LATCH
* Each PMOS only lifts the light node that its NMOS has let go of; the NMOS fights it until the
* other side flips, so a weak pair costs little at each edge.
XMpa LAT SET VDDA VDDA sg13_hv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak against XMin at sf_cold, still lifts LAT
XMpb SET LAT VDDA VDDA sg13_hv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as XMpa

* OUTPUTS
* Both outputs follow SET, which falls through XMinb as soon as the pin falls and rises only once
* the latch has flipped, so a line that turns off passes half swing before one that turns on at
* the same pin time (the shifted WB 0.16 ns before the shifted PRE at tt). OUTB is a NAND with OK,
* not a latch node, so the address complement lines and the decoder gates do not slow the latch.
XMsp OUTB SET VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 fF of complement line in about 0.7 ns at tt, long before WLE
XMsk OUTB OK VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds OUTB high while OK is low, static
XMsn OUTB SET SMID VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, matches XMsp
XMsm SMID OK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMsn
XMpo OUT OUTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 fF of gate load in well under 1 ns at ss_cold
XMno OUT OUTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMpo

* FORCED INACTIVE WITHOUT VDDL
* XMok sets the latch and XMsk the outputs: OUTB high and OUT low whatever SET does.
XMok LAT OK VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ meets no contention because XMen is off

* WIRE ESTIMATES
* About 10 um of wire on each inner node. Without it SET was a gate and two drains, an input edge
* coupled it 0.4 V below ground, and the run stopped with "timestep too small" as the shifter flipped.
Cwire_set SET VSS 2f
Cwire_lat LAT VSS 2f
.ends level_shifter
