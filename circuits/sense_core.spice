.subckt sense_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL RBLB SEN TB0_0 TB0_1 TB0_2 TB0_3 TB1_0 TB1_1
+ TB1_2 TB1_3 TB2_0 TB2_1 TB2_2 TB2_3 TB3_0 TB3_1 TB3_2 TB3_3 TB4_0 TB4_1 TB4_2 TB4_3 TB5_0 TB5_1
+ TB5_2 TB5_3 TB6_0 TB6_1 TB6_2 TB6_3 TB7_0 TB7_1 TB7_2 TB7_3 SENP0 SENP1 SENP2 SENP3 SENP4 SENP5
+ SENP6 SENP7 VDDA VSS

* REFERENCE
Xref RBL RBLB SEN PG PC VDDA VSS ref_vi

* COLUMNS
Xcol0 BL0 SEN PG PC SENP0 VDDA VSS col_vi
Xcol1 BL1 SEN PG PC SENP1 VDDA VSS col_vi
Xcol2 BL2 SEN PG PC SENP2 VDDA VSS col_vi
Xcol3 BL3 SEN PG PC SENP3 VDDA VSS col_vi
Xcol4 BL4 SEN PG PC SENP4 VDDA VSS col_vi
Xcol5 BL5 SEN PG PC SENP5 VDDA VSS col_vi
Xcol6 BL6 SEN PG PC SENP6 VDDA VSS col_vi
Xcol7 BL7 SEN PG PC SENP7 VDDA VSS col_vi

* TRIM
Xtrim0 TB0_0 TB0_1 TB0_2 TB0_3 BL0 TG SEN SENB SENP0 VDDA VSS trim_dac
Xtrim1 TB1_0 TB1_1 TB1_2 TB1_3 BL1 TG SEN SENB SENP1 VDDA VSS trim_dac
Xtrim2 TB2_0 TB2_1 TB2_2 TB2_3 BL2 TG SEN SENB SENP2 VDDA VSS trim_dac
Xtrim3 TB3_0 TB3_1 TB3_2 TB3_3 BL3 TG SEN SENB SENP3 VDDA VSS trim_dac
Xtrim4 TB4_0 TB4_1 TB4_2 TB4_3 BL4 TG SEN SENB SENP4 VDDA VSS trim_dac
Xtrim5 TB5_0 TB5_1 TB5_2 TB5_3 BL5 TG SEN SENB SENP5 VDDA VSS trim_dac
Xtrim6 TB6_0 TB6_1 TB6_2 TB6_3 BL6 TG SEN SENB SENP6 VDDA VSS trim_dac
Xtrim7 TB7_0 TB7_1 TB7_2 TB7_3 BL7 TG SEN SENB SENP7 VDDA VSS trim_dac

* TRIM BIAS
* Two halves, one on each reference line, so that every line carries the same gate load as a
* data line with its trim sink. Together they give 16 LSB into the TG diode, whose connection
* opens while SEN is low so that TG holds its level between reads, as PG and PC do.
XB1 BD RBL VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u      ; as the trim sink
XB2 BD RBLB VSS VSS sg13_hv_nmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u     ; as the trim sink
XBS TD SEN BD VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u    ; SEN switch for both halves
XBD TD TG VDDA VDDA sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u ; 16 LSB, gm/ID 12 at 0.8 uA/um, short L for a fast TG line
XBG TG SENB TD VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; diode switch, long for low leakage
XIN SENB SEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP SENB SEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
Cwire_PG PG VSS 20f  ; wire estimate, line across ten units
Cwire_PC PC VSS 20f  ; wire estimate
Cwire_TG TG VSS 20f  ; wire estimate
.ends sense_core
