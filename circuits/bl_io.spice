.subckt bl_io BL OVB PRE OV WB DATA REFS VDDA VSS

* LINE CAPACITANCE
* Stands in for the converter gate, which joins the line only at SEN, so V1 stays below the access
* device's pass limit at ss_cold. A MIM capacitor is linear, so the reference short lands on the midpoint.
XCline BL VSS cap_cmim w=2.9u l=2.9u $ 12.6 fF

* DISCHARGE
XMdischarge BL PRE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bitline from VDDA to 10 mV in about 1.2 ns

* OVERWRITE SWITCH
* Opening it kicks the line 30 to 90 mV down (most at 0 V), so a forced level must be read back
* from the line itself.
XMoverwrite BL OV OVB VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.4 V overdrive left at 1.6 V on ss_cold, holds a switching line within 1 mV

* WRITEBACK DRIVER
XMwb_inv_n wb_b WB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate drive only
XMwb_inv_p wb_b WB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate drive only
* DATA rests at the clamp level, near 0.9 V, for half of each cycle. A plain inverter conducted from
* VDDA to VSS all that time, so data_b is a NAND with WB and draws nothing while WB is low.
XMdata_nand_n data_b DATA data_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, gate drive only
XMdata_nand_w data_mid WB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same
XMdata_nand_p data_b DATA VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate drive only
XMdata_nand_q data_b WB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds data_b high while WB is low
XMwb_pu data_pu data_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair lifts a bitline to 2.5 V in under 1 ns at ss_cold
XMwb_pu_en BL wb_b data_pu VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same
XMwb_pd_en BL WB data_pd VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the pull-up
XMwb_pd data_pd data_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same

* SHORT-SWITCH DUMMY
* Half of the reference short switch with source and drain both on BL. It takes the same
* channel charge and overlap coupling at each REFS edge as one side of the real switch.
* On RBL and RBLB the REFS input is tied to VSS, because the real switch already does this there.
XMrefs_inv_n refs_b REFS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same inverter as in ref_io
XMrefs_inv_p refs_b REFS VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same inverter as in ref_io
XMdummy_n BL REFS BL VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the 0.6u short switch
XMdummy_p BL refs_b BL VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of the 0.6u short switch
.ends bl_io
