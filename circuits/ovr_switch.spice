.subckt ovr_switch VOVR OVB OVX VDDA VSS

* GATE COMPLEMENT
XMinp OVXB OVX VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ drives one PMOS gate
XMinn OVXB OVX VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives one PMOS gate

* PIN TO BUS
* The bus carries eight forced bitlines, about 0.4 pF, which must settle to VOVR within the
* 7 ns forcing window, so the gate is wide and the pin driver sets most of the time constant.
XMn VOVR OVX OVB VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 300 ohm near 1 V
XMp VOVR OVXB OVB VDDA sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ passes levels above VDDA - Vtn's reach
.ends ovr_switch
