.subckt vddl_ok VDDL OK VDDA VSS

* SENSE
XMsense LOW VDDL VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks the load currents at 0.6 V to 0.9 V
XMload LOW VSS VDDA VDDA sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 1 uA, the static current while VDDL is up

* HYSTERESIS
* This is positive feedback. While OK is low a second load raises the rising trip point, and
* LOW holds a floating VDDL at 0 V through XMdrain. Against a driven VDDL the drain only costs
* current during the ramp.
XMhyst LOW OK VDDA VDDA sg13_hv_pmos w=0.3u l=14u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ twice XMload, about 0.15 V of hysteresis
XMdrain VDDL LOW VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ discharges a floating VDDL, draws up to 15 uA from a driven one

* OUTPUT
* The pull-up is weak on purpose. LOW lags a fast VDDA ramp, and a strong pull-up would let OK
* follow VDDA until LOW catches up.
XMon OK LOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drops 540 fF of OK gates when VDDL is lost
XMop OK LOW VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 540 fF of OK gates in about 0.2 us, no race needed
.ends vddl_ok
