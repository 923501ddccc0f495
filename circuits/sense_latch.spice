.subckt sense_latch SENP PRE LEN WE D DATA Q VDDA VDDL VSS

* PRECHARGE LEVEL
* The stack sits two PMOS diodes below VDDA, a little above the PC node of the mirror, so the column
* cascodes and converters start in saturation. It draws about 1 uA, only while PRE is high.
XR1 R1 R1 VDDA VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; replica of the mirror unit, gm/ID 4 at 3 uA/um
XR2 M M R1 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; replica of the cascode unit
XR3 M PRE R3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; enable
XR4 R3 R3 VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; about 1 uA at 3.3 V, gm/ID 4
XE1 SENP PRE M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge switch
XE2 DATA PRE M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge switch

* LATCH
* DATA is the twin of SENP. It is high after a 1 and serves as the writeback data, but it rests at
* the precharge level while PRE is high, so the writeback driver must be gated by WB.
XLN1 SENP DATA NT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 DATA SENP NT VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLT NT LEN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLP1 SENP DATA PT VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP2 DATA SENP PT VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLH PT LENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN LENB LEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP LENB LEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WRITE
XDN DB D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP DB D VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWE W WE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW1 SENP D W VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; a 1 pulls SENP low
XW0 DATA DB W VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD LATCH
* Each side has its own LEN switch next to the LV node. While PRE holds SENP and DATA at the same
* level, a shared tail would join HN to HP and flip Q between loads.
XHTN HN LEN SN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHN SN DATA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; sets after a 1
XHTP HP LEN SP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHP SP SENP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; resets after a 0
XQ1 HN HP VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; long, loses to the HV stacks
XQ2 HN HP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ3 HP HN VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ4 HP HN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ5 Q HN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives 10 fF
XQ6 Q HN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sense_latch
