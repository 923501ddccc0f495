.subckt ov_ctrl OVREF OVEXT REFS PRE WB OVD OVR OVX VDDA VSS

* ENABLE, LOW DURING DISCHARGE AND WRITEBACK
XMen_n1 enable PRE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives three gates
XMen_n2 enable WB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same
XMen_p1 en_mid PRE VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the unit
XMen_p2 enable WB en_mid VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same

* REFERENCE LINES, OVREF AND REFS
XMr_n1 ovr_b OVREF r_mid1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
XMr_n2 r_mid1 REFS r_mid2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same
XMr_n3 r_mid2 enable VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same
XMr_p1 ovr_b OVREF VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMr_p2 ovr_b REFS VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMr_p3 ovr_b enable VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
* OVR falls with the same slope and delay as OVD, because the charge that ten overwrite switches
* inject as they let go must split alike on every line. With a faster inverter here, the data lines
* ended 7 mV below RBL after a trim read's release. So OVR is OVD's NAND at a quarter of its width,
* for a quarter of its load, with the second input held high.
XMovr_n1 OVR ovr_b r_mid3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two switch gates
XMovr_n2 r_mid3 VDDA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMd_n2, held on
XMovr_p1 OVR ovr_b VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two switch gates
XMovr_p2 OVR VDDA VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMd_p2, held off

* EXTERNAL FORCING, OVEXT
XMx_n1 ovx_b OVEXT x_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
XMx_n2 x_mid enable VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
XMx_p1 ovx_b OVEXT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMx_p2 ovx_b enable VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit
XMovx_n OVX ovx_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bus switch gate
XMovx_p OVX ovx_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bus switch gate

* DATA LINES, OVR OR OVX
XMd_n1 OVD ovr_b d_mid VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight switch gates, about 30 fF in 1 ns
XMd_n2 d_mid ovx_b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same
XMd_p1 OVD ovr_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same
XMd_p2 OVD ovx_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same
.ends ov_ctrl
