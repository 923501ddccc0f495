.subckt nyacs VDDA VDDL VSS A0 A1 A2 A3 PRE CLAMP WLE PLE REFS SEN LEN WB WE OVREF OVEXT D0 D1 D2 D3 D4 D5
+ D6 D7 T0_0 T0_1 T0_2 T0_3 T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 T3_0 T3_1 T3_2 T3_3 T4_0 T4_1
+ T4_2 T4_3 T5_0 T5_1 T5_2 T5_3 T6_0 T6_1 T6_2 T6_3 T7_0 T7_1 T7_2 T7_3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VOVR
+ row0=256 row1=256 row2=256 row3=256 row4=256 row5=256 row6=256 row7=256 row8=256 row9=256
+ row10=256 row11=256 row12=256 row13=256 row14=256 row15=256 fatigue=0 fatigue_row=-1

* SUPPLY GOOD
Xok VDDL ok VDDA VSS vddl_ok

* LEVEL SHIFTERS
Xls_a0 A0 a0_hv a0_hvb ok VDDL VDDA VSS level_shifter
Xls_a1 A1 a1_hv a1_hvb ok VDDL VDDA VSS level_shifter
Xls_a2 A2 a2_hv a2_hvb ok VDDL VDDA VSS level_shifter
Xls_a3 A3 a3_hv a3_hvb ok VDDL VDDA VSS level_shifter
Xls_pre PRE pre_hv_raw pre_hv_rawb ok VDDL VDDA VSS level_shifter
Xls_clamp CLAMP clamp_hv_raw clamp_hv_rawb ok VDDL VDDA VSS level_shifter
Xls_wle WLE wle_hv wle_b ok VDDL VDDA VSS level_shifter
Xls_ple PLE ple_hv ple_b ok VDDL VDDA VSS level_shifter
Xls_refs REFS refs_hv refs_b ok VDDL VDDA VSS level_shifter
Xls_sen SEN sen_hv sen_b ok VDDL VDDA VSS level_shifter
Xls_len LEN len_hv len_b ok VDDL VDDA VSS level_shifter
Xls_wb WB wb_hv wb_b ok VDDL VDDA VSS level_shifter
Xls_we WE we_hv we_b ok VDDL VDDA VSS level_shifter
Xls_ovref OVREF ovref_hv ovref_b ok VDDL VDDA VSS level_shifter
Xls_ovext OVEXT ovext_hv ovext_b ok VDDL VDDA VSS level_shifter
Xls_d0 D0 d0_hv d0_b ok VDDL VDDA VSS level_shifter
Xls_d1 D1 d1_hv d1_b ok VDDL VDDA VSS level_shifter
Xls_d2 D2 d2_hv d2_b ok VDDL VDDA VSS level_shifter
Xls_d3 D3 d3_hv d3_b ok VDDL VDDA VSS level_shifter
Xls_d4 D4 d4_hv d4_b ok VDDL VDDA VSS level_shifter
Xls_d5 D5 d5_hv d5_b ok VDDL VDDA VSS level_shifter
Xls_d6 D6 d6_hv d6_b ok VDDL VDDA VSS level_shifter
Xls_d7 D7 d7_hv d7_b ok VDDL VDDA VSS level_shifter
* TRIM SHIFTERS
Xts_t0_0 T0_0 tb0_0 ok VDDL VDDA VSS trim_shifter
Xts_t0_1 T0_1 tb0_1 ok VDDL VDDA VSS trim_shifter
Xts_t0_2 T0_2 tb0_2 ok VDDL VDDA VSS trim_shifter
Xts_t0_3 T0_3 tb0_3 ok VDDL VDDA VSS trim_shifter
Xts_t1_0 T1_0 tb1_0 ok VDDL VDDA VSS trim_shifter
Xts_t1_1 T1_1 tb1_1 ok VDDL VDDA VSS trim_shifter
Xts_t1_2 T1_2 tb1_2 ok VDDL VDDA VSS trim_shifter
Xts_t1_3 T1_3 tb1_3 ok VDDL VDDA VSS trim_shifter
Xts_t2_0 T2_0 tb2_0 ok VDDL VDDA VSS trim_shifter
Xts_t2_1 T2_1 tb2_1 ok VDDL VDDA VSS trim_shifter
Xts_t2_2 T2_2 tb2_2 ok VDDL VDDA VSS trim_shifter
Xts_t2_3 T2_3 tb2_3 ok VDDL VDDA VSS trim_shifter
Xts_t3_0 T3_0 tb3_0 ok VDDL VDDA VSS trim_shifter
Xts_t3_1 T3_1 tb3_1 ok VDDL VDDA VSS trim_shifter
Xts_t3_2 T3_2 tb3_2 ok VDDL VDDA VSS trim_shifter
Xts_t3_3 T3_3 tb3_3 ok VDDL VDDA VSS trim_shifter
Xts_t4_0 T4_0 tb4_0 ok VDDL VDDA VSS trim_shifter
Xts_t4_1 T4_1 tb4_1 ok VDDL VDDA VSS trim_shifter
Xts_t4_2 T4_2 tb4_2 ok VDDL VDDA VSS trim_shifter
Xts_t4_3 T4_3 tb4_3 ok VDDL VDDA VSS trim_shifter
Xts_t5_0 T5_0 tb5_0 ok VDDL VDDA VSS trim_shifter
Xts_t5_1 T5_1 tb5_1 ok VDDL VDDA VSS trim_shifter
Xts_t5_2 T5_2 tb5_2 ok VDDL VDDA VSS trim_shifter
Xts_t5_3 T5_3 tb5_3 ok VDDL VDDA VSS trim_shifter
Xts_t6_0 T6_0 tb6_0 ok VDDL VDDA VSS trim_shifter
Xts_t6_1 T6_1 tb6_1 ok VDDL VDDA VSS trim_shifter
Xts_t6_2 T6_2 tb6_2 ok VDDL VDDA VSS trim_shifter
Xts_t6_3 T6_3 tb6_3 ok VDDL VDDA VSS trim_shifter
Xts_t7_0 T7_0 tb7_0 ok VDDL VDDA VSS trim_shifter
Xts_t7_1 T7_1 tb7_1 ok VDDL VDDA VSS trim_shifter
Xts_t7_2 T7_2 tb7_2 ok VDDL VDDA VSS trim_shifter
Xts_t7_3 T7_3 tb7_3 ok VDDL VDDA VSS trim_shifter

* PRECHARGE AND CLAMP HELD ON WHILE VDDL IS LOW
Xpre pre_hv_rawb ok pre_hv VDDA VSS pre_gate
Xclamp clamp_hv_rawb ok clamp_hv VDDA VSS pre_gate

* ROW DECODER
Xdec a0_hv a0_hvb a1_hv a1_hvb a2_hv a2_hvb a3_hv a3_hvb wle_hv ple_hv wl0 wl1 wl2 wl3 wl4 wl5 wl6
+ wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pl12
+ pl13 pl14 pl15 VDDA VSS row_decoder

* COLUMN BLOCK
Xcols VDDA VDDL VSS wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pl0 pl1
+ pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pl12 pl13 pl14 pl15 pre_hv clamp_hv refs_hv sen_hv len_hv wb_hv
+ we_hv ovref_hv ovext_hv d0_hv d1_hv d2_hv d3_hv d4_hv d5_hv d6_hv d7_hv tb0_0 tb0_1 tb0_2 tb0_3
+ tb1_0 tb1_1 tb1_2 tb1_3 tb2_0 tb2_1 tb2_2 tb2_3 tb3_0 tb3_1 tb3_2 tb3_3 tb4_0 tb4_1 tb4_2 tb4_3
+ tb5_0 tb5_1 tb5_2 tb5_3 tb6_0 tb6_1 tb6_2 tb6_3 tb7_0 tb7_1 tb7_2 tb7_3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ VOVR columns row0={row0} row1={row1} row2={row2} row3={row3} row4={row4} row5={row5} row6={row6}
+ row7={row7} row8={row8} row9={row9} row10={row10} row11={row11} row12={row12} row13={row13}
+ row14={row14} row15={row15} fatigue={fatigue} fatigue_row={fatigue_row}

* STROBE WIRES
* Address and row strobes run along the decoder, about 150 um at 0.2 fF/um
Cwire_a0 a0_hv VSS 30f
Cwire_a0b a0_hvb VSS 30f
Cwire_a1 a1_hv VSS 30f
Cwire_a1b a1_hvb VSS 30f
Cwire_a2 a2_hv VSS 30f
Cwire_a2b a2_hvb VSS 30f
Cwire_a3 a3_hv VSS 30f
Cwire_a3b a3_hvb VSS 30f
Cwire_wle wle_hv VSS 30f
Cwire_ple ple_hv VSS 30f
* PIN WIRES
* Each 1.2 V pin runs about 100 um from the macro edge to its level shifter, at 0.2 fF/um
Cwire_pin_a0 A0 VSS 20f
Cwire_pin_a1 A1 VSS 20f
Cwire_pin_a2 A2 VSS 20f
Cwire_pin_a3 A3 VSS 20f
Cwire_pin_pre PRE VSS 20f
Cwire_pin_clamp CLAMP VSS 20f
Cwire_pin_wle WLE VSS 20f
Cwire_pin_ple PLE VSS 20f
Cwire_pin_refs REFS VSS 20f
Cwire_pin_sen SEN VSS 20f
Cwire_pin_len LEN VSS 20f
Cwire_pin_wb WB VSS 20f
Cwire_pin_we WE VSS 20f
Cwire_pin_ovref OVREF VSS 20f
Cwire_pin_ovext OVEXT VSS 20f
Cwire_pin_d0 D0 VSS 20f
Cwire_pin_d1 D1 VSS 20f
Cwire_pin_d2 D2 VSS 20f
Cwire_pin_d3 D3 VSS 20f
Cwire_pin_d4 D4 VSS 20f
Cwire_pin_d5 D5 VSS 20f
Cwire_pin_d6 D6 VSS 20f
Cwire_pin_d7 D7 VSS 20f
Cwire_pin_t0_0 T0_0 VSS 20f
Cwire_pin_t0_1 T0_1 VSS 20f
Cwire_pin_t0_2 T0_2 VSS 20f
Cwire_pin_t0_3 T0_3 VSS 20f
Cwire_pin_t1_0 T1_0 VSS 20f
Cwire_pin_t1_1 T1_1 VSS 20f
Cwire_pin_t1_2 T1_2 VSS 20f
Cwire_pin_t1_3 T1_3 VSS 20f
Cwire_pin_t2_0 T2_0 VSS 20f
Cwire_pin_t2_1 T2_1 VSS 20f
Cwire_pin_t2_2 T2_2 VSS 20f
Cwire_pin_t2_3 T2_3 VSS 20f
Cwire_pin_t3_0 T3_0 VSS 20f
Cwire_pin_t3_1 T3_1 VSS 20f
Cwire_pin_t3_2 T3_2 VSS 20f
Cwire_pin_t3_3 T3_3 VSS 20f
Cwire_pin_t4_0 T4_0 VSS 20f
Cwire_pin_t4_1 T4_1 VSS 20f
Cwire_pin_t4_2 T4_2 VSS 20f
Cwire_pin_t4_3 T4_3 VSS 20f
Cwire_pin_t5_0 T5_0 VSS 20f
Cwire_pin_t5_1 T5_1 VSS 20f
Cwire_pin_t5_2 T5_2 VSS 20f
Cwire_pin_t5_3 T5_3 VSS 20f
Cwire_pin_t6_0 T6_0 VSS 20f
Cwire_pin_t6_1 T6_1 VSS 20f
Cwire_pin_t6_2 T6_2 VSS 20f
Cwire_pin_t6_3 T6_3 VSS 20f
Cwire_pin_t7_0 T7_0 VSS 20f
Cwire_pin_t7_1 T7_1 VSS 20f
Cwire_pin_t7_2 T7_2 VSS 20f
Cwire_pin_t7_3 T7_3 VSS 20f
.ends nyacs
