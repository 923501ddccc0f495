.subckt vddl_ok VDDL OK VDDA VSS

* BIAS
* The loads take their gate from PB, which follows VDDA. A long load with its gate on VSS couples
* LOW to ground through its channel, and OK then rose with VDDA on a fast VDDA ramp.
XMref PB PB VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ same unit as the loads
XMsink PB VDDA VSS VSS sg13_hv_nmos w=0.3u l=80u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1.2 uA at tt

* SENSE
XMsense LOW VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rising trip 0.74 to 0.89 V
XMload LOW PB VDDA VDDA sg13_hv_pmos w=0.3u l=3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ one unit, sets the falling trip
XMdrain VDDL LOW VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds a floating VDDL at 0 V
XCramp LOW VDDA cap_cmim w=2u l=2u $ 6 fF, LOW follows a 5 ns VDDA ramp

* HYSTERESIS
* Two more units load LOW while OKI is low, so the rising trip sits 0.10 to 0.14 V above the falling one.
* OKI drives only gates, so it switches once and the buffer cannot kick it back.
XMhyst HS PB VDDA VDDA sg13_hv_pmos w=0.6u l=3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ two units
XMswitch LOW OKI HS VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* INNER OK
XMon OKI LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wins while LOW is half way
XMop OKI LOW VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, OKI stays low at low VDDA

* OUTPUT
XMb1p OKB OKI VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1n OKB OKI VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ OKB falls only once OKI is well up
XMb2n OK OKB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2p OK OKB VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 540 fF of OK gates in under 3 ns
.ends vddl_ok
