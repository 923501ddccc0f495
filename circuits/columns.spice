.subckt columns VDDA VDDL VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 PRE CLAMP REFS SEN LEN WB WE OVREF
+ OVEXT D0 D1 D2 D3 D4 D5 D6 D7 TB0_0 TB0_1 TB0_2 TB0_3 TB1_0 TB1_1 TB1_2 TB1_3 TB2_0 TB2_1 TB2_2
+ TB2_3 TB3_0 TB3_1 TB3_2 TB3_3 TB4_0 TB4_1 TB4_2 TB4_3 TB5_0 TB5_1 TB5_2 TB5_3 TB6_0 TB6_1 TB6_2
+ TB6_3 TB7_0 TB7_1 TB7_2 TB7_3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VOVR
+ row0=256 row1=256 row2=256 row3=256 row4=256 row5=256 row6=256 row7=256 row8=256 row9=256
+ row10=256 row11=256 row12=256 row13=256 row14=256 row15=256 fatigue=0 fatigue_row=-1

* ARRAY
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL RBLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 VSS
+ fe_array row0={row0} row1={row1} row2={row2} row3={row3} row4={row4} row5={row5} row6={row6}
+ row7={row7} row8={row8} row9={row9} row10={row10} row11={row11} row12={row12} row13={row13}
+ row14={row14} row15={row15} fatigue={fatigue} fatigue_row={fatigue_row}

* BUS CONTROL
Xov OVREF OVEXT REFS PRE WB OVD OVR OVX VDDA VSS ov_ctrl
Xovr VOVR OVB OVX VDDA VSS ovr_switch

* BITLINE I/O
* Every line carries the same stack. The reference pair restores its own 1 and 0, and its dummies
* stay off because RBL and RBLB already take half of the real short switch each.
Xio0 BL0 OVB PRE OVD WB DATA0 REFS VDDA VSS bl_io
Xio1 BL1 OVB PRE OVD WB DATA1 REFS VDDA VSS bl_io
Xio2 BL2 OVB PRE OVD WB DATA2 REFS VDDA VSS bl_io
Xio3 BL3 OVB PRE OVD WB DATA3 REFS VDDA VSS bl_io
Xio4 BL4 OVB PRE OVD WB DATA4 REFS VDDA VSS bl_io
Xio5 BL5 OVB PRE OVD WB DATA5 REFS VDDA VSS bl_io
Xio6 BL6 OVB PRE OVD WB DATA6 REFS VDDA VSS bl_io
Xio7 BL7 OVB PRE OVD WB DATA7 REFS VDDA VSS bl_io
Xio_rbl RBL OVB PRE OVR WB VDDA VSS VDDA VSS bl_io
Xio_rblb RBLB OVB PRE OVR WB VSS VSS VDDA VSS bl_io
Xshort RBL RBLB REFS VDDA VSS ref_io

* SENSE CORE
Xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL RBLB SEN WB TB0_0 TB0_1 TB0_2 TB0_3 TB1_0 TB1_1 TB1_2 TB1_3
+ TB2_0 TB2_1 TB2_2 TB2_3 TB3_0 TB3_1 TB3_2 TB3_3 TB4_0 TB4_1 TB4_2 TB4_3 TB5_0 TB5_1 TB5_2 TB5_3
+ TB6_0 TB6_1 TB6_2 TB6_3 TB7_0 TB7_1 TB7_2 TB7_3 SENP0 SENP1 SENP2 SENP3 SENP4 SENP5 SENP6 SENP7
+ NB NC VDDA VSS sense_core

* LATCHES
Xclampd CLAMP CLAMPD VDDA VSS clamp_delay
Xhold LEN LENH KEEP VDDA VSS hold_delay
Xlatch0 SENP0 CLAMP CLAMPD LEN LENH KEEP WE D0 DATA0 Q0 NC VDDA VDDL VSS sense_latch
Xlatch1 SENP1 CLAMP CLAMPD LEN LENH KEEP WE D1 DATA1 Q1 NC VDDA VDDL VSS sense_latch
Xlatch2 SENP2 CLAMP CLAMPD LEN LENH KEEP WE D2 DATA2 Q2 NC VDDA VDDL VSS sense_latch
Xlatch3 SENP3 CLAMP CLAMPD LEN LENH KEEP WE D3 DATA3 Q3 NC VDDA VDDL VSS sense_latch
Xlatch4 SENP4 CLAMP CLAMPD LEN LENH KEEP WE D4 DATA4 Q4 NC VDDA VDDL VSS sense_latch
Xlatch5 SENP5 CLAMP CLAMPD LEN LENH KEEP WE D5 DATA5 Q5 NC VDDA VDDL VSS sense_latch
Xlatch6 SENP6 CLAMP CLAMPD LEN LENH KEEP WE D6 DATA6 Q6 NC VDDA VDDL VSS sense_latch
Xlatch7 SENP7 CLAMP CLAMPD LEN LENH KEEP WE D7 DATA7 Q7 NC VDDA VDDL VSS sense_latch

* STROBE WIRES
* Each strobe crosses ten columns, about 100 um at 0.2 fF/um
Cwire_pre PRE VSS 20f
Cwire_clamp CLAMP VSS 20f
Cwire_clampd CLAMPD VSS 20f
Cwire_refs REFS VSS 20f
Cwire_sen SEN VSS 20f
Cwire_len LEN VSS 20f
Cwire_lenh LENH VSS 20f
Cwire_keep KEEP VSS 20f
Cwire_wb WB VSS 20f
Cwire_we WE VSS 20f
Cwire_ovb OVB VSS 20f

.ends columns
