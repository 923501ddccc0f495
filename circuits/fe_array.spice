.subckt fe_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL RBLB
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 VSS
+ row0=256 row1=256 row2=256 row3=256 row4=256 row5=256 row6=256 row7=256
+ row8=256 row9=256 row10=256 row11=256 row12=256 row13=256 row14=256 row15=256
+ fatigue=0 fatigue_row=-1

* STORED STATE
* Bit c of a row word is data column c, bit 8 is RBL and bit 9 is RBLB. A set bit is a stored 1,
* which the cell holds as p0 = -1.
.func p0_of(word, weight) {1 - 2 * (floor(word / weight) - 2 * floor(word / (2 * weight)))}
.func fatigue_of(r) {fatigue * (1 - min(abs(fatigue_row - r), 1))}

* BITLINE WIRES
* About 50 um over the array and 120 um to the sense core at 0.17 fF/um. With the 16 access
* drains (6.2 fF) and about 10 fF of bitline I/O and converter gate this gives 45 fF a line.
* RBL and RBLB also carry one side of the short switch (0.65 fF while open), so their wire is
* drawn that much shorter. This holds only if the dummies in their own bl_io stay off (REFS
* input tied to VSS), because the short switch already gives them the dummy's charge.
Cwire_bl0 BL0 VSS 29f
Cwire_bl1 BL1 VSS 29f
Cwire_bl2 BL2 VSS 29f
Cwire_bl3 BL3 VSS 29f
Cwire_bl4 BL4 VSS 29f
Cwire_bl5 BL5 VSS 29f
Cwire_bl6 BL6 VSS 29f
Cwire_bl7 BL7 VSS 29f
Cwire_rbl RBL VSS 28.35f
Cwire_rblb RBLB VSS 28.35f

* WORDLINE WIRES
* About 50 um across ten columns and the driver output at 0.2 fF/um, gates not included
Cwire_wl0 WL0 VSS 10f
Cwire_wl1 WL1 VSS 10f
Cwire_wl2 WL2 VSS 10f
Cwire_wl3 WL3 VSS 10f
Cwire_wl4 WL4 VSS 10f
Cwire_wl5 WL5 VSS 10f
Cwire_wl6 WL6 VSS 10f
Cwire_wl7 WL7 VSS 10f
Cwire_wl8 WL8 VSS 10f
Cwire_wl9 WL9 VSS 10f
Cwire_wl10 WL10 VSS 10f
Cwire_wl11 WL11 VSS 10f
Cwire_wl12 WL12 VSS 10f
Cwire_wl13 WL13 VSS 10f
Cwire_wl14 WL14 VSS 10f
Cwire_wl15 WL15 VSS 10f

* PLATELINE WIRES
* Wider plate strap over the same 50 um, cell capacitors not included
Cwire_pl0 PL0 VSS 12f
Cwire_pl1 PL1 VSS 12f
Cwire_pl2 PL2 VSS 12f
Cwire_pl3 PL3 VSS 12f
Cwire_pl4 PL4 VSS 12f
Cwire_pl5 PL5 VSS 12f
Cwire_pl6 PL6 VSS 12f
Cwire_pl7 PL7 VSS 12f
Cwire_pl8 PL8 VSS 12f
Cwire_pl9 PL9 VSS 12f
Cwire_pl10 PL10 VSS 12f
Cwire_pl11 PL11 VSS 12f
Cwire_pl12 PL12 VSS 12f
Cwire_pl13 PL13 VSS 12f
Cwire_pl14 PL14 VSS 12f
Cwire_pl15 PL15 VSS 12f

* ROW 0
Xcell0_0 BL0 WL0 PL0 VSS fe_cell p0={p0_of(row0, 1)} fatigue={fatigue_of(0)}
Xcell0_1 BL1 WL0 PL0 VSS fe_cell p0={p0_of(row0, 2)} fatigue={fatigue_of(0)}
Xcell0_2 BL2 WL0 PL0 VSS fe_cell p0={p0_of(row0, 4)} fatigue={fatigue_of(0)}
Xcell0_3 BL3 WL0 PL0 VSS fe_cell p0={p0_of(row0, 8)} fatigue={fatigue_of(0)}
Xcell0_4 BL4 WL0 PL0 VSS fe_cell p0={p0_of(row0, 16)} fatigue={fatigue_of(0)}
Xcell0_5 BL5 WL0 PL0 VSS fe_cell p0={p0_of(row0, 32)} fatigue={fatigue_of(0)}
Xcell0_6 BL6 WL0 PL0 VSS fe_cell p0={p0_of(row0, 64)} fatigue={fatigue_of(0)}
Xcell0_7 BL7 WL0 PL0 VSS fe_cell p0={p0_of(row0, 128)} fatigue={fatigue_of(0)}
Xcell0_rbl RBL WL0 PL0 VSS fe_cell p0={p0_of(row0, 256)} fatigue={fatigue_of(0)}
Xcell0_rblb RBLB WL0 PL0 VSS fe_cell p0={p0_of(row0, 512)} fatigue={fatigue_of(0)}

* ROW 1
Xcell1_0 BL0 WL1 PL1 VSS fe_cell p0={p0_of(row1, 1)} fatigue={fatigue_of(1)}
Xcell1_1 BL1 WL1 PL1 VSS fe_cell p0={p0_of(row1, 2)} fatigue={fatigue_of(1)}
Xcell1_2 BL2 WL1 PL1 VSS fe_cell p0={p0_of(row1, 4)} fatigue={fatigue_of(1)}
Xcell1_3 BL3 WL1 PL1 VSS fe_cell p0={p0_of(row1, 8)} fatigue={fatigue_of(1)}
Xcell1_4 BL4 WL1 PL1 VSS fe_cell p0={p0_of(row1, 16)} fatigue={fatigue_of(1)}
Xcell1_5 BL5 WL1 PL1 VSS fe_cell p0={p0_of(row1, 32)} fatigue={fatigue_of(1)}
Xcell1_6 BL6 WL1 PL1 VSS fe_cell p0={p0_of(row1, 64)} fatigue={fatigue_of(1)}
Xcell1_7 BL7 WL1 PL1 VSS fe_cell p0={p0_of(row1, 128)} fatigue={fatigue_of(1)}
Xcell1_rbl RBL WL1 PL1 VSS fe_cell p0={p0_of(row1, 256)} fatigue={fatigue_of(1)}
Xcell1_rblb RBLB WL1 PL1 VSS fe_cell p0={p0_of(row1, 512)} fatigue={fatigue_of(1)}

* ROW 2
Xcell2_0 BL0 WL2 PL2 VSS fe_cell p0={p0_of(row2, 1)} fatigue={fatigue_of(2)}
Xcell2_1 BL1 WL2 PL2 VSS fe_cell p0={p0_of(row2, 2)} fatigue={fatigue_of(2)}
Xcell2_2 BL2 WL2 PL2 VSS fe_cell p0={p0_of(row2, 4)} fatigue={fatigue_of(2)}
Xcell2_3 BL3 WL2 PL2 VSS fe_cell p0={p0_of(row2, 8)} fatigue={fatigue_of(2)}
Xcell2_4 BL4 WL2 PL2 VSS fe_cell p0={p0_of(row2, 16)} fatigue={fatigue_of(2)}
Xcell2_5 BL5 WL2 PL2 VSS fe_cell p0={p0_of(row2, 32)} fatigue={fatigue_of(2)}
Xcell2_6 BL6 WL2 PL2 VSS fe_cell p0={p0_of(row2, 64)} fatigue={fatigue_of(2)}
Xcell2_7 BL7 WL2 PL2 VSS fe_cell p0={p0_of(row2, 128)} fatigue={fatigue_of(2)}
Xcell2_rbl RBL WL2 PL2 VSS fe_cell p0={p0_of(row2, 256)} fatigue={fatigue_of(2)}
Xcell2_rblb RBLB WL2 PL2 VSS fe_cell p0={p0_of(row2, 512)} fatigue={fatigue_of(2)}

* ROW 3
Xcell3_0 BL0 WL3 PL3 VSS fe_cell p0={p0_of(row3, 1)} fatigue={fatigue_of(3)}
Xcell3_1 BL1 WL3 PL3 VSS fe_cell p0={p0_of(row3, 2)} fatigue={fatigue_of(3)}
Xcell3_2 BL2 WL3 PL3 VSS fe_cell p0={p0_of(row3, 4)} fatigue={fatigue_of(3)}
Xcell3_3 BL3 WL3 PL3 VSS fe_cell p0={p0_of(row3, 8)} fatigue={fatigue_of(3)}
Xcell3_4 BL4 WL3 PL3 VSS fe_cell p0={p0_of(row3, 16)} fatigue={fatigue_of(3)}
Xcell3_5 BL5 WL3 PL3 VSS fe_cell p0={p0_of(row3, 32)} fatigue={fatigue_of(3)}
Xcell3_6 BL6 WL3 PL3 VSS fe_cell p0={p0_of(row3, 64)} fatigue={fatigue_of(3)}
Xcell3_7 BL7 WL3 PL3 VSS fe_cell p0={p0_of(row3, 128)} fatigue={fatigue_of(3)}
Xcell3_rbl RBL WL3 PL3 VSS fe_cell p0={p0_of(row3, 256)} fatigue={fatigue_of(3)}
Xcell3_rblb RBLB WL3 PL3 VSS fe_cell p0={p0_of(row3, 512)} fatigue={fatigue_of(3)}

* ROW 4
Xcell4_0 BL0 WL4 PL4 VSS fe_cell p0={p0_of(row4, 1)} fatigue={fatigue_of(4)}
Xcell4_1 BL1 WL4 PL4 VSS fe_cell p0={p0_of(row4, 2)} fatigue={fatigue_of(4)}
Xcell4_2 BL2 WL4 PL4 VSS fe_cell p0={p0_of(row4, 4)} fatigue={fatigue_of(4)}
Xcell4_3 BL3 WL4 PL4 VSS fe_cell p0={p0_of(row4, 8)} fatigue={fatigue_of(4)}
Xcell4_4 BL4 WL4 PL4 VSS fe_cell p0={p0_of(row4, 16)} fatigue={fatigue_of(4)}
Xcell4_5 BL5 WL4 PL4 VSS fe_cell p0={p0_of(row4, 32)} fatigue={fatigue_of(4)}
Xcell4_6 BL6 WL4 PL4 VSS fe_cell p0={p0_of(row4, 64)} fatigue={fatigue_of(4)}
Xcell4_7 BL7 WL4 PL4 VSS fe_cell p0={p0_of(row4, 128)} fatigue={fatigue_of(4)}
Xcell4_rbl RBL WL4 PL4 VSS fe_cell p0={p0_of(row4, 256)} fatigue={fatigue_of(4)}
Xcell4_rblb RBLB WL4 PL4 VSS fe_cell p0={p0_of(row4, 512)} fatigue={fatigue_of(4)}

* ROW 5
Xcell5_0 BL0 WL5 PL5 VSS fe_cell p0={p0_of(row5, 1)} fatigue={fatigue_of(5)}
Xcell5_1 BL1 WL5 PL5 VSS fe_cell p0={p0_of(row5, 2)} fatigue={fatigue_of(5)}
Xcell5_2 BL2 WL5 PL5 VSS fe_cell p0={p0_of(row5, 4)} fatigue={fatigue_of(5)}
Xcell5_3 BL3 WL5 PL5 VSS fe_cell p0={p0_of(row5, 8)} fatigue={fatigue_of(5)}
Xcell5_4 BL4 WL5 PL5 VSS fe_cell p0={p0_of(row5, 16)} fatigue={fatigue_of(5)}
Xcell5_5 BL5 WL5 PL5 VSS fe_cell p0={p0_of(row5, 32)} fatigue={fatigue_of(5)}
Xcell5_6 BL6 WL5 PL5 VSS fe_cell p0={p0_of(row5, 64)} fatigue={fatigue_of(5)}
Xcell5_7 BL7 WL5 PL5 VSS fe_cell p0={p0_of(row5, 128)} fatigue={fatigue_of(5)}
Xcell5_rbl RBL WL5 PL5 VSS fe_cell p0={p0_of(row5, 256)} fatigue={fatigue_of(5)}
Xcell5_rblb RBLB WL5 PL5 VSS fe_cell p0={p0_of(row5, 512)} fatigue={fatigue_of(5)}

* ROW 6
Xcell6_0 BL0 WL6 PL6 VSS fe_cell p0={p0_of(row6, 1)} fatigue={fatigue_of(6)}
Xcell6_1 BL1 WL6 PL6 VSS fe_cell p0={p0_of(row6, 2)} fatigue={fatigue_of(6)}
Xcell6_2 BL2 WL6 PL6 VSS fe_cell p0={p0_of(row6, 4)} fatigue={fatigue_of(6)}
Xcell6_3 BL3 WL6 PL6 VSS fe_cell p0={p0_of(row6, 8)} fatigue={fatigue_of(6)}
Xcell6_4 BL4 WL6 PL6 VSS fe_cell p0={p0_of(row6, 16)} fatigue={fatigue_of(6)}
Xcell6_5 BL5 WL6 PL6 VSS fe_cell p0={p0_of(row6, 32)} fatigue={fatigue_of(6)}
Xcell6_6 BL6 WL6 PL6 VSS fe_cell p0={p0_of(row6, 64)} fatigue={fatigue_of(6)}
Xcell6_7 BL7 WL6 PL6 VSS fe_cell p0={p0_of(row6, 128)} fatigue={fatigue_of(6)}
Xcell6_rbl RBL WL6 PL6 VSS fe_cell p0={p0_of(row6, 256)} fatigue={fatigue_of(6)}
Xcell6_rblb RBLB WL6 PL6 VSS fe_cell p0={p0_of(row6, 512)} fatigue={fatigue_of(6)}

* ROW 7
Xcell7_0 BL0 WL7 PL7 VSS fe_cell p0={p0_of(row7, 1)} fatigue={fatigue_of(7)}
Xcell7_1 BL1 WL7 PL7 VSS fe_cell p0={p0_of(row7, 2)} fatigue={fatigue_of(7)}
Xcell7_2 BL2 WL7 PL7 VSS fe_cell p0={p0_of(row7, 4)} fatigue={fatigue_of(7)}
Xcell7_3 BL3 WL7 PL7 VSS fe_cell p0={p0_of(row7, 8)} fatigue={fatigue_of(7)}
Xcell7_4 BL4 WL7 PL7 VSS fe_cell p0={p0_of(row7, 16)} fatigue={fatigue_of(7)}
Xcell7_5 BL5 WL7 PL7 VSS fe_cell p0={p0_of(row7, 32)} fatigue={fatigue_of(7)}
Xcell7_6 BL6 WL7 PL7 VSS fe_cell p0={p0_of(row7, 64)} fatigue={fatigue_of(7)}
Xcell7_7 BL7 WL7 PL7 VSS fe_cell p0={p0_of(row7, 128)} fatigue={fatigue_of(7)}
Xcell7_rbl RBL WL7 PL7 VSS fe_cell p0={p0_of(row7, 256)} fatigue={fatigue_of(7)}
Xcell7_rblb RBLB WL7 PL7 VSS fe_cell p0={p0_of(row7, 512)} fatigue={fatigue_of(7)}

* ROW 8
Xcell8_0 BL0 WL8 PL8 VSS fe_cell p0={p0_of(row8, 1)} fatigue={fatigue_of(8)}
Xcell8_1 BL1 WL8 PL8 VSS fe_cell p0={p0_of(row8, 2)} fatigue={fatigue_of(8)}
Xcell8_2 BL2 WL8 PL8 VSS fe_cell p0={p0_of(row8, 4)} fatigue={fatigue_of(8)}
Xcell8_3 BL3 WL8 PL8 VSS fe_cell p0={p0_of(row8, 8)} fatigue={fatigue_of(8)}
Xcell8_4 BL4 WL8 PL8 VSS fe_cell p0={p0_of(row8, 16)} fatigue={fatigue_of(8)}
Xcell8_5 BL5 WL8 PL8 VSS fe_cell p0={p0_of(row8, 32)} fatigue={fatigue_of(8)}
Xcell8_6 BL6 WL8 PL8 VSS fe_cell p0={p0_of(row8, 64)} fatigue={fatigue_of(8)}
Xcell8_7 BL7 WL8 PL8 VSS fe_cell p0={p0_of(row8, 128)} fatigue={fatigue_of(8)}
Xcell8_rbl RBL WL8 PL8 VSS fe_cell p0={p0_of(row8, 256)} fatigue={fatigue_of(8)}
Xcell8_rblb RBLB WL8 PL8 VSS fe_cell p0={p0_of(row8, 512)} fatigue={fatigue_of(8)}

* ROW 9
Xcell9_0 BL0 WL9 PL9 VSS fe_cell p0={p0_of(row9, 1)} fatigue={fatigue_of(9)}
Xcell9_1 BL1 WL9 PL9 VSS fe_cell p0={p0_of(row9, 2)} fatigue={fatigue_of(9)}
Xcell9_2 BL2 WL9 PL9 VSS fe_cell p0={p0_of(row9, 4)} fatigue={fatigue_of(9)}
Xcell9_3 BL3 WL9 PL9 VSS fe_cell p0={p0_of(row9, 8)} fatigue={fatigue_of(9)}
Xcell9_4 BL4 WL9 PL9 VSS fe_cell p0={p0_of(row9, 16)} fatigue={fatigue_of(9)}
Xcell9_5 BL5 WL9 PL9 VSS fe_cell p0={p0_of(row9, 32)} fatigue={fatigue_of(9)}
Xcell9_6 BL6 WL9 PL9 VSS fe_cell p0={p0_of(row9, 64)} fatigue={fatigue_of(9)}
Xcell9_7 BL7 WL9 PL9 VSS fe_cell p0={p0_of(row9, 128)} fatigue={fatigue_of(9)}
Xcell9_rbl RBL WL9 PL9 VSS fe_cell p0={p0_of(row9, 256)} fatigue={fatigue_of(9)}
Xcell9_rblb RBLB WL9 PL9 VSS fe_cell p0={p0_of(row9, 512)} fatigue={fatigue_of(9)}

* ROW 10
Xcell10_0 BL0 WL10 PL10 VSS fe_cell p0={p0_of(row10, 1)} fatigue={fatigue_of(10)}
Xcell10_1 BL1 WL10 PL10 VSS fe_cell p0={p0_of(row10, 2)} fatigue={fatigue_of(10)}
Xcell10_2 BL2 WL10 PL10 VSS fe_cell p0={p0_of(row10, 4)} fatigue={fatigue_of(10)}
Xcell10_3 BL3 WL10 PL10 VSS fe_cell p0={p0_of(row10, 8)} fatigue={fatigue_of(10)}
Xcell10_4 BL4 WL10 PL10 VSS fe_cell p0={p0_of(row10, 16)} fatigue={fatigue_of(10)}
Xcell10_5 BL5 WL10 PL10 VSS fe_cell p0={p0_of(row10, 32)} fatigue={fatigue_of(10)}
Xcell10_6 BL6 WL10 PL10 VSS fe_cell p0={p0_of(row10, 64)} fatigue={fatigue_of(10)}
Xcell10_7 BL7 WL10 PL10 VSS fe_cell p0={p0_of(row10, 128)} fatigue={fatigue_of(10)}
Xcell10_rbl RBL WL10 PL10 VSS fe_cell p0={p0_of(row10, 256)} fatigue={fatigue_of(10)}
Xcell10_rblb RBLB WL10 PL10 VSS fe_cell p0={p0_of(row10, 512)} fatigue={fatigue_of(10)}

* ROW 11
Xcell11_0 BL0 WL11 PL11 VSS fe_cell p0={p0_of(row11, 1)} fatigue={fatigue_of(11)}
Xcell11_1 BL1 WL11 PL11 VSS fe_cell p0={p0_of(row11, 2)} fatigue={fatigue_of(11)}
Xcell11_2 BL2 WL11 PL11 VSS fe_cell p0={p0_of(row11, 4)} fatigue={fatigue_of(11)}
Xcell11_3 BL3 WL11 PL11 VSS fe_cell p0={p0_of(row11, 8)} fatigue={fatigue_of(11)}
Xcell11_4 BL4 WL11 PL11 VSS fe_cell p0={p0_of(row11, 16)} fatigue={fatigue_of(11)}
Xcell11_5 BL5 WL11 PL11 VSS fe_cell p0={p0_of(row11, 32)} fatigue={fatigue_of(11)}
Xcell11_6 BL6 WL11 PL11 VSS fe_cell p0={p0_of(row11, 64)} fatigue={fatigue_of(11)}
Xcell11_7 BL7 WL11 PL11 VSS fe_cell p0={p0_of(row11, 128)} fatigue={fatigue_of(11)}
Xcell11_rbl RBL WL11 PL11 VSS fe_cell p0={p0_of(row11, 256)} fatigue={fatigue_of(11)}
Xcell11_rblb RBLB WL11 PL11 VSS fe_cell p0={p0_of(row11, 512)} fatigue={fatigue_of(11)}

* ROW 12
Xcell12_0 BL0 WL12 PL12 VSS fe_cell p0={p0_of(row12, 1)} fatigue={fatigue_of(12)}
Xcell12_1 BL1 WL12 PL12 VSS fe_cell p0={p0_of(row12, 2)} fatigue={fatigue_of(12)}
Xcell12_2 BL2 WL12 PL12 VSS fe_cell p0={p0_of(row12, 4)} fatigue={fatigue_of(12)}
Xcell12_3 BL3 WL12 PL12 VSS fe_cell p0={p0_of(row12, 8)} fatigue={fatigue_of(12)}
Xcell12_4 BL4 WL12 PL12 VSS fe_cell p0={p0_of(row12, 16)} fatigue={fatigue_of(12)}
Xcell12_5 BL5 WL12 PL12 VSS fe_cell p0={p0_of(row12, 32)} fatigue={fatigue_of(12)}
Xcell12_6 BL6 WL12 PL12 VSS fe_cell p0={p0_of(row12, 64)} fatigue={fatigue_of(12)}
Xcell12_7 BL7 WL12 PL12 VSS fe_cell p0={p0_of(row12, 128)} fatigue={fatigue_of(12)}
Xcell12_rbl RBL WL12 PL12 VSS fe_cell p0={p0_of(row12, 256)} fatigue={fatigue_of(12)}
Xcell12_rblb RBLB WL12 PL12 VSS fe_cell p0={p0_of(row12, 512)} fatigue={fatigue_of(12)}

* ROW 13
Xcell13_0 BL0 WL13 PL13 VSS fe_cell p0={p0_of(row13, 1)} fatigue={fatigue_of(13)}
Xcell13_1 BL1 WL13 PL13 VSS fe_cell p0={p0_of(row13, 2)} fatigue={fatigue_of(13)}
Xcell13_2 BL2 WL13 PL13 VSS fe_cell p0={p0_of(row13, 4)} fatigue={fatigue_of(13)}
Xcell13_3 BL3 WL13 PL13 VSS fe_cell p0={p0_of(row13, 8)} fatigue={fatigue_of(13)}
Xcell13_4 BL4 WL13 PL13 VSS fe_cell p0={p0_of(row13, 16)} fatigue={fatigue_of(13)}
Xcell13_5 BL5 WL13 PL13 VSS fe_cell p0={p0_of(row13, 32)} fatigue={fatigue_of(13)}
Xcell13_6 BL6 WL13 PL13 VSS fe_cell p0={p0_of(row13, 64)} fatigue={fatigue_of(13)}
Xcell13_7 BL7 WL13 PL13 VSS fe_cell p0={p0_of(row13, 128)} fatigue={fatigue_of(13)}
Xcell13_rbl RBL WL13 PL13 VSS fe_cell p0={p0_of(row13, 256)} fatigue={fatigue_of(13)}
Xcell13_rblb RBLB WL13 PL13 VSS fe_cell p0={p0_of(row13, 512)} fatigue={fatigue_of(13)}

* ROW 14
Xcell14_0 BL0 WL14 PL14 VSS fe_cell p0={p0_of(row14, 1)} fatigue={fatigue_of(14)}
Xcell14_1 BL1 WL14 PL14 VSS fe_cell p0={p0_of(row14, 2)} fatigue={fatigue_of(14)}
Xcell14_2 BL2 WL14 PL14 VSS fe_cell p0={p0_of(row14, 4)} fatigue={fatigue_of(14)}
Xcell14_3 BL3 WL14 PL14 VSS fe_cell p0={p0_of(row14, 8)} fatigue={fatigue_of(14)}
Xcell14_4 BL4 WL14 PL14 VSS fe_cell p0={p0_of(row14, 16)} fatigue={fatigue_of(14)}
Xcell14_5 BL5 WL14 PL14 VSS fe_cell p0={p0_of(row14, 32)} fatigue={fatigue_of(14)}
Xcell14_6 BL6 WL14 PL14 VSS fe_cell p0={p0_of(row14, 64)} fatigue={fatigue_of(14)}
Xcell14_7 BL7 WL14 PL14 VSS fe_cell p0={p0_of(row14, 128)} fatigue={fatigue_of(14)}
Xcell14_rbl RBL WL14 PL14 VSS fe_cell p0={p0_of(row14, 256)} fatigue={fatigue_of(14)}
Xcell14_rblb RBLB WL14 PL14 VSS fe_cell p0={p0_of(row14, 512)} fatigue={fatigue_of(14)}

* ROW 15
Xcell15_0 BL0 WL15 PL15 VSS fe_cell p0={p0_of(row15, 1)} fatigue={fatigue_of(15)}
Xcell15_1 BL1 WL15 PL15 VSS fe_cell p0={p0_of(row15, 2)} fatigue={fatigue_of(15)}
Xcell15_2 BL2 WL15 PL15 VSS fe_cell p0={p0_of(row15, 4)} fatigue={fatigue_of(15)}
Xcell15_3 BL3 WL15 PL15 VSS fe_cell p0={p0_of(row15, 8)} fatigue={fatigue_of(15)}
Xcell15_4 BL4 WL15 PL15 VSS fe_cell p0={p0_of(row15, 16)} fatigue={fatigue_of(15)}
Xcell15_5 BL5 WL15 PL15 VSS fe_cell p0={p0_of(row15, 32)} fatigue={fatigue_of(15)}
Xcell15_6 BL6 WL15 PL15 VSS fe_cell p0={p0_of(row15, 64)} fatigue={fatigue_of(15)}
Xcell15_7 BL7 WL15 PL15 VSS fe_cell p0={p0_of(row15, 128)} fatigue={fatigue_of(15)}
Xcell15_rbl RBL WL15 PL15 VSS fe_cell p0={p0_of(row15, 256)} fatigue={fatigue_of(15)}
Xcell15_rblb RBLB WL15 PL15 VSS fe_cell p0={p0_of(row15, 512)} fatigue={fatigue_of(15)}
.ends fe_array
