.subckt ref_vi RBL RBLB SEN SENB NB G1 G0 PG PC VDDA VSS

* GATE SWITCHES
* As on every data line: the converter gates join the lines only at SEN, after the short.
XG1 RBL SEN G1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as in col_vi
XG0 RBLB SEN G0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGR1 G1 SENB NB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XGR0 G0 SENB NB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* CONVERTERS
XN1 D1 G1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit, gm/ID 5 at 1.0 V, 8 uA, 4 um2 for 3.5 mV
XN2 D2 G0 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit
XS1 PC SEN D1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the column's
XS2 PC SEN D2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PRE-BIAS
* Between reads two replica units on NB take over the diode current, so PG and PC stay within a
* few tens of millivolts of their read levels and no read starts from a drifted mirror.
XQ1 Q1 NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; replica of XN1
XQ2 Q2 NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQS1 PC SENB Q1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XS1, on while SEN is low
XQS2 PC SENB Q2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE DIODE, TWO UNITS
* The gate of the supply switches is tied low. They only repeat the drop of the column's SEN switch.
XE1 E1 VSS VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE2 E2 VSS VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 PG PG E1 VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; mirror unit, gm/ID 3.5 at 4 uA/um, 2 um2 for 2 mV
XP2 PG PG E2 VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 PC PC PG VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; cascode unit, short for a light PC line
XC2 PC PC PG VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ref_vi
