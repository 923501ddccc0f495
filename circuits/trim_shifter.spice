.subckt trim_shifter IN OUTB OK VDDL VDDA VSS

* INPUTS
XMin OUTB IN TAIL VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.08 V of gate drive at sf_cold must overcome XMpa
XMen TAIL OK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full gate drive, costs XMin little
XMinb SET INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ SET is light, overcomes XMpb easily

* INPUT COMPLEMENT
XMip INB IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives one HV gate
XMin_lv INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives one HV gate

* LATCH
* The code is static during a read, so the latch is slow on purpose and has no output stage.
* OUTB drives the trim DAC's bit switch directly.
XMpa OUTB SET VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long, so XMin wins at sf_cold, still lifts OUTB in under 15 ns
XMpb SET OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long, so XMinb wins at sf_cold, SET drives one gate

* FORCED INACTIVE WITHOUT VDDL
XMok OUTB OK VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ meets no contention because XMen is off
.ends trim_shifter
