.subckt row_decoder A0 A0B A1 A1B A2 A2B A3 A3B WLE PLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15 VDDA VSS

* Every address flip charges the address and Q lines, so the devices on them are small. The address
* and Q settle while WLE and PLE are low, 8 ns before WLE: a PMOS on them only holds a node that the
* strobe's PMOS has lifted, and an NMOS on them is half the strobe's NMOS in the same stack.

* UPPER ADDRESS PREDECODE
* Q is a NOR of the address complements. Its slow series PMOS is harmless because the address
* settles 8 ns before WLE.
XMq0pa QS0 A3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 small NAND2 inputs; Q settles 6 ns before WLE at ss_cold
XMq0pb Q0 A2 QS0 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMq0pa
XMq0na Q0 A3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Q low
XMq0nb Q0 A2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds Q low
Cwire_q0 Q0 VSS 10f $ wire estimate, 16 rows

XMq1pa QS1 A3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq1pb Q1 A2B QS1 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq1na Q1 A3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
XMq1nb Q1 A2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
Cwire_q1 Q1 VSS 10f $ wire estimate, 16 rows

XMq2pa QS2 A3B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq2pb Q2 A2 QS2 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq2na Q2 A3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
XMq2nb Q2 A2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
Cwire_q2 Q2 VSS 10f $ wire estimate, 16 rows

XMq3pa QS3 A3B VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq3pb Q3 A2B QS3 VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as Q0
XMq3na Q3 A3B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
XMq3nb Q3 A2B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as Q0
Cwire_q3 Q3 VSS 10f $ wire estimate, 16 rows

* WORDLINE STROBE PREDECODE
* The strobe arrives last and is placed on the top NMOS of each NAND3, nearest the output.
XMpw0pa PWN0 WLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one inverter gate
XMpw0pb PWN0 A1B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds PWN, which XMpw0pa lifts
XMpw0pc PWN0 A0B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMpw0pb
XMpw0na PWN0 WLE PWS0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
XMpw0nb PWS0 A1B PWT0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series, half the strobe's
XMpw0nc PWT0 A0B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMpw0nb
XMpw0pd PW0 PWN0 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 4 WL NAND2 inputs and the wire
XMpw0nd PW0 PWN0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 4 WL NAND2 inputs and the wire
Cwire_pw0 PW0 VSS 10f $ wire estimate, 4 rows

XMpw1pa PWN1 WLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw1pb PWN1 A1B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw1pc PWN1 A0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw1na PWN1 WLE PWS1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PW0
XMpw1nb PWS1 A1B PWT1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw1nc PWT1 A0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw1pd PW1 PWN1 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PW0
XMpw1nd PW1 PWN1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PW0
Cwire_pw1 PW1 VSS 10f $ wire estimate, 4 rows

XMpw2pa PWN2 WLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw2pb PWN2 A1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw2pc PWN2 A0B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw2na PWN2 WLE PWS2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PW0
XMpw2nb PWS2 A1 PWT2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw2nc PWT2 A0B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw2pd PW2 PWN2 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PW0
XMpw2nd PW2 PWN2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PW0
Cwire_pw2 PW2 VSS 10f $ wire estimate, 4 rows

XMpw3pa PWN3 WLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw3pb PWN3 A1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw3pc PWN3 A0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PW0
XMpw3na PWN3 WLE PWS3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PW0
XMpw3nb PWS3 A1 PWT3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw3nc PWT3 A0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PW0
XMpw3pd PW3 PWN3 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PW0
XMpw3nd PW3 PWN3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PW0
Cwire_pw3 PW3 VSS 10f $ wire estimate, 4 rows

* PLATELINE STROBE PREDECODE
XMpp0pa PPN0 PLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one inverter gate
XMpp0pb PPN0 A1B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds PPN, which XMpp0pa lifts
XMpp0pc PPN0 A0B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMpp0pb
XMpp0na PPN0 PLE PPS0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series
XMpp0nb PPS0 A1B PPT0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three in series, half the strobe's
XMpp0nc PPT0 A0B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMpp0nb
XMpp0pd PP0 PPN0 VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 PL NAND2 inputs and the wire
XMpp0nd PP0 PPN0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 PL NAND2 inputs and the wire
Cwire_pp0 PP0 VSS 10f $ wire estimate, 4 rows

XMpp1pa PPN1 PLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp1pb PPN1 A1B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp1pc PPN1 A0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp1na PPN1 PLE PPS1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
XMpp1nb PPS1 A1B PPT1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp1nc PPT1 A0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp1pd PP1 PPN1 VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PP0
XMpp1nd PP1 PPN1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
Cwire_pp1 PP1 VSS 10f $ wire estimate, 4 rows

XMpp2pa PPN2 PLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp2pb PPN2 A1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp2pc PPN2 A0B VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp2na PPN2 PLE PPS2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
XMpp2nb PPS2 A1 PPT2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp2nc PPT2 A0B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp2pd PP2 PPN2 VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PP0
XMpp2nd PP2 PPN2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
Cwire_pp2 PP2 VSS 10f $ wire estimate, 4 rows

XMpp3pa PPN3 PLE VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp3pb PPN3 A1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp3pc PPN3 A0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PP0
XMpp3na PPN3 PLE PPS3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
XMpp3nb PPS3 A1 PPT3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp3nc PPT3 A0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as PP0
XMpp3pd PP3 PPN3 VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PP0
XMpp3nd PP3 PPN3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as PP0
Cwire_pp3 PP3 VSS 10f $ wire estimate, 4 rows

* WORDLINE DRIVERS
* The predecoded strobe is on the top NMOS of each NAND2, Q below it.
XMwl0pa WLN0 PW0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one driver gate
XMwl0pb WLN0 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds WLN, which XMwl0pa lifts
XMwl0na WLN0 PW0 WLS0 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMwl0nb WLS0 Q0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, half the strobe's
XMwl0dp WL0 WLN0 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 40 fF in about 0.3 ns at ss_cold
XMwl0dn WL0 WLN0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ holds an unselected WL at VSS

XMwl1pa WLN1 PW1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl1pb WLN1 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl1na WLN1 PW1 WLS1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl1nb WLS1 Q0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl1dp WL1 WLN1 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl1dn WL1 WLN1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl2pa WLN2 PW2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl2pb WLN2 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl2na WLN2 PW2 WLS2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl2nb WLS2 Q0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl2dp WL2 WLN2 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl2dn WL2 WLN2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl3pa WLN3 PW3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl3pb WLN3 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl3na WLN3 PW3 WLS3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl3nb WLS3 Q0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl3dp WL3 WLN3 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl3dn WL3 WLN3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl4pa WLN4 PW0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl4pb WLN4 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl4na WLN4 PW0 WLS4 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl4nb WLS4 Q1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl4dp WL4 WLN4 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl4dn WL4 WLN4 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl5pa WLN5 PW1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl5pb WLN5 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl5na WLN5 PW1 WLS5 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl5nb WLS5 Q1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl5dp WL5 WLN5 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl5dn WL5 WLN5 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl6pa WLN6 PW2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl6pb WLN6 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl6na WLN6 PW2 WLS6 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl6nb WLS6 Q1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl6dp WL6 WLN6 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl6dn WL6 WLN6 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl7pa WLN7 PW3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl7pb WLN7 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl7na WLN7 PW3 WLS7 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl7nb WLS7 Q1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl7dp WL7 WLN7 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl7dn WL7 WLN7 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl8pa WLN8 PW0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl8pb WLN8 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl8na WLN8 PW0 WLS8 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl8nb WLS8 Q2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl8dp WL8 WLN8 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl8dn WL8 WLN8 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl9pa WLN9 PW1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl9pb WLN9 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl9na WLN9 PW1 WLS9 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl9nb WLS9 Q2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl9dp WL9 WLN9 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl9dn WL9 WLN9 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl10pa WLN10 PW2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl10pb WLN10 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl10na WLN10 PW2 WLS10 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl10nb WLS10 Q2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl10dp WL10 WLN10 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl10dn WL10 WLN10 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl11pa WLN11 PW3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl11pb WLN11 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl11na WLN11 PW3 WLS11 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl11nb WLS11 Q2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl11dp WL11 WLN11 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl11dn WL11 WLN11 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl12pa WLN12 PW0 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl12pb WLN12 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl12na WLN12 PW0 WLS12 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl12nb WLS12 Q3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl12dp WL12 WLN12 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl12dn WL12 WLN12 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl13pa WLN13 PW1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl13pb WLN13 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl13na WLN13 PW1 WLS13 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl13nb WLS13 Q3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl13dp WL13 WLN13 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl13dn WL13 WLN13 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl14pa WLN14 PW2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl14pb WLN14 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl14na WLN14 PW2 WLS14 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl14nb WLS14 Q3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl14dp WL14 WLN14 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl14dn WL14 WLN14 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

XMwl15pa WLN15 PW3 VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl15pb WLN15 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as WL0
XMwl15na WLN15 PW3 WLS15 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as WL0
XMwl15nb WLS15 Q3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as WL0
XMwl15dp WL15 WLN15 VDDA VDDA sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as WL0
XMwl15dn WL15 WLN15 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as WL0

* PLATELINE DRIVERS
XMpl0pa PLN0 PP0 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ one large driver gate
XMpl0pb PLN0 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds PLN, which XMpl0pa lifts
XMpl0na PLN0 PP0 PLS0 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series
XMpl0nb PLS0 Q0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ two in series, half the strobe's
XMpl0dp PL0 PLN0 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 250 fF in about 0.5 ns at ss_cold
XMpl0dn PL0 PLN0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds an unselected PL at VSS

XMpl1pa PLN1 PP1 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl1pb PLN1 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl1na PLN1 PP1 PLS1 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl1nb PLS1 Q0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl1dp PL1 PLN1 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl1dn PL1 PLN1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl2pa PLN2 PP2 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl2pb PLN2 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl2na PLN2 PP2 PLS2 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl2nb PLS2 Q0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl2dp PL2 PLN2 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl2dn PL2 PLN2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl3pa PLN3 PP3 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl3pb PLN3 Q0 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl3na PLN3 PP3 PLS3 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl3nb PLS3 Q0 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl3dp PL3 PLN3 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl3dn PL3 PLN3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl4pa PLN4 PP0 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl4pb PLN4 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl4na PLN4 PP0 PLS4 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl4nb PLS4 Q1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl4dp PL4 PLN4 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl4dn PL4 PLN4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl5pa PLN5 PP1 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl5pb PLN5 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl5na PLN5 PP1 PLS5 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl5nb PLS5 Q1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl5dp PL5 PLN5 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl5dn PL5 PLN5 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl6pa PLN6 PP2 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl6pb PLN6 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl6na PLN6 PP2 PLS6 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl6nb PLS6 Q1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl6dp PL6 PLN6 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl6dn PL6 PLN6 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl7pa PLN7 PP3 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl7pb PLN7 Q1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl7na PLN7 PP3 PLS7 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl7nb PLS7 Q1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl7dp PL7 PLN7 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl7dn PL7 PLN7 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl8pa PLN8 PP0 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl8pb PLN8 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl8na PLN8 PP0 PLS8 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl8nb PLS8 Q2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl8dp PL8 PLN8 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl8dn PL8 PLN8 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl9pa PLN9 PP1 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl9pb PLN9 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl9na PLN9 PP1 PLS9 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl9nb PLS9 Q2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl9dp PL9 PLN9 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl9dn PL9 PLN9 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl10pa PLN10 PP2 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl10pb PLN10 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl10na PLN10 PP2 PLS10 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl10nb PLS10 Q2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl10dp PL10 PLN10 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl10dn PL10 PLN10 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl11pa PLN11 PP3 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl11pb PLN11 Q2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl11na PLN11 PP3 PLS11 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl11nb PLS11 Q2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl11dp PL11 PLN11 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl11dn PL11 PLN11 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl12pa PLN12 PP0 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl12pb PLN12 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl12na PLN12 PP0 PLS12 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl12nb PLS12 Q3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl12dp PL12 PLN12 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl12dn PL12 PLN12 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl13pa PLN13 PP1 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl13pb PLN13 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl13na PLN13 PP1 PLS13 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl13nb PLS13 Q3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl13dp PL13 PLN13 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl13dn PL13 PLN13 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl14pa PLN14 PP2 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl14pb PLN14 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl14na PLN14 PP2 PLS14 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl14nb PLS14 Q3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl14dp PL14 PLN14 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl14dn PL14 PLN14 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0

XMpl15pa PLN15 PP3 VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl15pb PLN15 Q3 VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as PL0
XMpl15na PLN15 PP3 PLS15 VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as PL0
XMpl15nb PLS15 Q3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as PL0
XMpl15dp PL15 PLN15 VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u $ as PL0
XMpl15dn PL15 PLN15 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as PL0
.ends row_decoder
