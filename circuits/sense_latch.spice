.subckt sense_latch SENP CLAMP CLAMPD LEN WE D DATA Q NB VDDA VDDL VSS

* PRECHARGE AND CLAMP LEVEL
* A replica of one reference half at 1.2 times its width and current puts M on the level of the PC
* line, so a column's converter drain starts where the reference converters' drains sit. CLAMP
* holds SENP and DATA at M until the mirror has settled. The replica is stiff because the converter
* sinks about 1 ns before the copy delivers at SEN, and because M must recover from the latched rails
* of the last read before the next one. It draws 9.6 uA while CLAMP is high.
XR0 R0 VSS VDDA VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u   ; replica of the SEN switch
XR1 R1 R1 R0 VDDA sg13_hv_pmos w=2.4u l=1u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u     ; replica of the mirror unit
XR2 M M R1 VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u     ; replica of the cascode unit
XR4 M NB R4 VSS sg13_hv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u     ; 1.2 converter units on NB
XR3 R4 CLAMP VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u ; enable, below XR4 so its edge stays off M

* CLAMP SWITCHES
* SENP carries more drains than DATA, so one switch's charge at the release moves DATA about 30 mV
* further than SENP. The equalizer holds the two together until CLAMPD, after the clamp switches
* have let go, and only its own small charge is left to split unevenly.
XE1 SENP CLAMP M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to XE2
XE2 DATA CLAMP M VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEQ SENP CLAMPD DATA VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; equalizer, minimum for least charge

* DATA LOAD
* SENP carries the drains of the converter switch, the copy's cascode and the trim sources, which
* DATA does not. These dummy drains match them, so the two nodes take the clamp switches' charge
* alike and the latch starts from equal loads.
XLDN DATA VSS VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u
XLDP DATA VDDA VDDA VDDA sg13_hv_pmos w=4.5u l=0.4u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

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
