.subckt sense_latch SENP CLAMP CLAMPD SEN LEN WE D DATA Q NB VDDA VDDL VSS

* PRECHARGE AND CLAMP LEVEL
* A replica of one reference half at 0.15 of its width and current puts M on the level of the PC
* line, so a column's converter drain starts where the reference converters' drains sit. CLAMP
* holds SENP and DATA at M until the mirror has settled. The stack draws 1.2 uA while CLAMP is high.
XR0 R0 VSS VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; replica of the SEN switch
XR1 R1 R1 R0 VDDA sg13_hv_pmos w=0.3u l=1u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; replica of the mirror unit
XR2 M M R1 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; replica of the cascode unit
XR3 M CLAMP R3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; enable
XR4 R3 NB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; 0.15 of a converter unit on NB

* CLAMP DRIVE DURING SEN
* At SEN the converter sinks about 1 ns before the copy delivers, which drags M down. An eight
* times stronger replica joins M only while SEN and CLAMP are both high, about 8 ns a cycle, so M
* is back on its level within about 3 ns.
XS0 S0 VSS VDDA VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; eight replicas of XR0
XS1 S1 S1 S0 VDDA sg13_hv_pmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XS2 S2 S2 S1 VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XSJ M SEN S2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; joins M
XS3 S2 CLAMP S3 VSS sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XS4 S3 SEN S4 VSS sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XS5 S4 NB VSS VSS sg13_hv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u       ; 9.6 uA

* CLAMP SWITCHES
* SENP carries more drains than DATA, so one switch's charge at the release moves DATA about 30 mV
* further than SENP. The equalizer holds the two together until CLAMPD, after the clamp switches
* have let go, and only its own small charge is left to split unevenly.
XE1 SENP CLAMP M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to XE2
XE2 DATA CLAMP M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEQ SENP CLAMPD DATA VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; equalizer, minimum for least charge

* LATCH
* DATA is the twin of SENP. It is high after a 1 and serves as the writeback data, but it rests at
* the precharge level while CLAMP is high, so the writeback driver must be gated by WB.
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
* Each side has its own LEN switch next to the LV node. While CLAMP holds SENP and DATA at the same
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
