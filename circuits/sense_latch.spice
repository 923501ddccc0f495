.subckt sense_latch SENP CLAMP CLAMPD LEN LENH KEEP WE D DATA Q NC VDDA VDDL VSS

* CLAMP LEVEL
* A replica of one reference half at 2.4 times its width and current puts M on the level of the PC
* line, so a column's converter drain starts where the reference converters' drains sit. It is stiff
* because the converter sinks about 1 ns before the copy delivers at SEN, because M must recover
* from the latched rails of the last read before the next one, and because a column reading a clear
* 1 at ss_cold sinks about 20 uA more than its copy. At half this size M fell to 0.17 V there, and the
* latch fired from near ground. It draws 19 uA while CLAMP is high.
XR0 R0 VSS VDDA VDDA sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; replica of the SEN switch
XR1 R1 R1 R0 VDDA sg13_hv_pmos w=4.8u l=1u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u     ; replica of the mirror unit
XR2 M M R1 VDDA sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u     ; replica of the cascode unit
XR4 M NC R4 VSS sg13_hv_nmos w=4.8u l=2u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u     ; 2.4 converter units on the clamp bias
XR3 R4 CLAMP VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u ; enable, below XR4 so its edge stays off M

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
* The WE switches sit next to the latch nodes, so D never adds a node to one side while WE is low.
XW1 SENP WE W1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; matched to XW0
XD1 W1 D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; a 1 pulls SENP low
XW0 DATA WE W0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD0 W0 DB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; a 0 pulls DATA low

* HOLD LATCH
* Each side has its own LENH switch next to the LV node. While CLAMP holds SENP and DATA at the same
* level, a shared tail would join HN to HP and flip Q between loads. LENH closes the switches about
* 2 ns after LEN, once the latch has resolved, so the state that the last read left in HN and HP
* never reaches a deciding node. Until then KEEP holds the nodes below the switches at ground, so
* the input devices load SENP and DATA alike and no node floats below ground as a sense node falls.
XHTN HN LENH SN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHN SN DATA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; sets after a 1
XHKN SN KEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds SN as DATA falls
XHTP HP LENH SP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHP SP SENP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; resets after a 0
XHKP SP KEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; matched to XHKN
XQ1 HN HP VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; long, loses to the HV stacks
XQ2 HN HP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ3 HP HN VDDL VDDL sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ4 HP HN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XQ5 Q HN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives 10 fF
XQ6 Q HN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sense_latch
