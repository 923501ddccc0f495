.subckt pre_gate PREB OK PRE VDDA VSS

* PRE = not PREB or not OK, so the bitlines and latches stay discharged while VDDL is low
XMpa PRE PREB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PRE loads ten discharge gates and eight precharge pairs, about 60 fF
XMpb PRE OK VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMpa
XMna PRE PREB MID VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, each twice a single pull-down
XMnb MID OK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMna
.ends pre_gate
