.subckt ref_io RBL RBLB REFS VDDA VSS

* GATE INVERTER
XMinv_n refs_b REFS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate drive only
XMinv_p refs_b REFS VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate drive only

* SHORT SWITCH
XMshort_n RBL REFS RBLB VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two 45 fF lines within 2 mV in under 1 ns at ss_cold, larger only adds kick
XMshort_p RBL refs_b RBLB VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same
.ends ref_io
