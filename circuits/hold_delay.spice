.subckt hold_delay LEN LENH KEEP VDDA VSS

* SLOW EDGE
* LEN's rise reaches Y about 2 ns later, well after the latch has resolved, and its fall within two
* stages. The starved pull-down and the MIM load set the delay, so it tracks the HV devices.
XSP slow LEN VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; fast reset
XSN slow LEN VSS VSS sg13_hv_nmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; starved
XCS slow VSS cap_cmim w=2.9u l=2.9u                                                          ; 12.6 fF
XYP Y slow VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XYN Y slow VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NON-OVERLAPPING PAIR
* LENH closes the hold latches' input switches and KEEP holds the nodes below them at ground.
* Each NOR waits for the other output to pass two more stages, so a switch never closes while its
* keeper is on and no node below a switch floats while a sense node moves.
XAP1 A1 slow VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 16 switch gates and 20 fF of wire
XAP2 LENH KEEPD A1 VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAN1 LENH slow VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; drops LENH before CLAMP moves the sense nodes
XAN2 LENH KEEPD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP1 B1 Y VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 16 keeper gates and 20 fF of wire
XBP2 KEEP LENHD B1 VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBN1 KEEP Y VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2 KEEP LENHD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FEEDBACK DELAYS
XFP1 LENHM LENH VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN1 LENHM LENH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFP2 LENHD LENHM VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN2 LENHD LENHM VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFP3 KEEPM KEEP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN3 KEEPM KEEP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFP4 KEEPD KEEPM VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN4 KEEPD KEEPM VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hold_delay
