.subckt col_vi BL SEN SENB NB G PG PK SENP VDDA VSS

* GATE SWITCH
* The converter gate joins the line only at SEN, after the reference short, so no line carries the
* gate's nonlinear capacitance while the cells develop their signal. Between reads the gate rests
* at NB, near Vref, which keeps the charge shared at SEN small. Every line has the same pair.
XG BL SEN G VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; settles 25 fF of gate in under 0.5 ns
XGR G SENB NB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u   ; rest level

* CONVERTER
XN D G VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; unit, as in ref_vi
XS SENP SEN D VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; SEN switch

* REFERENCE COPY
* PG and PC stay biased between reads, so the copy is cut at its source. A switch at the drain
* would leave a node at VDDA that dumps its charge into SENP when SEN rises.
XE E SENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; SEN switch, 20 mV drop, as in ref_vi
XP X PG E VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; mirror unit, as in ref_vi
* E floats while SEN is low. After a read it rests one PMOS threshold above PG, but after a start
* with PG at VDDA it was coupled 0.23 V below ground, and SEN's step on E then kicked PG 51 mV further
* than after a read at ss_cold. A weak pull-up holds E just above that rest level from any start.
XEK E VSS VDDA VDDA sg13_hv_pmos w=0.3u l=30u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u       ; 0.30 uA at tt, into the clamped node
XC SENP PK X VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cascode unit, on its own bias

* COPY START LEVEL
* X rests on SENP while SEN is low, so the cascode has no voltage across it and passes nothing, and
* every read starts the copy from the clamp level. Left floating, X kept the last read's data and
* the copy lagged the converter at SEN. Joined to the cascode gate instead, it pulled that line up
* through the cascode while SENP still held a latched 0 at VDDA.
XX X SENB SENP VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends col_vi
