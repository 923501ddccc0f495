.subckt col_vi BL SEN PG PC SENP VDDA VSS

* CONVERTER
XN D BL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; unit, as in ref_vi
XS SENP SEN D VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; SEN cascode

* REFERENCE COPY
* PG and PC stay biased between reads, so the copy is cut at its source. A switch at the drain
* would leave a node at VDDA that dumps its charge into SENP when SEN rises.
XE E SENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; SEN switch, 20 mV drop, as in ref_vi
XP X PG E VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; mirror unit, as in ref_vi
XC SENP PC X VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cascode unit

* SEN INVERTER
XIN SENB SEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP SENB SEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends col_vi
