.subckt clamp_delay CLAMP CLAMPD VDDA VSS

* TWO INVERTERS
* The equalizers must let go after the clamp switches, so CLAMPD trails CLAMP by about 0.5 ns
* into the eight equalizer gates and the wire.
XMn1 mid CLAMP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one inverter
XMp1 mid CLAMP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one inverter
XMn2 CLAMPD mid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 small gates and 20 fF of wire
XMp2 CLAMPD mid VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 small gates and 20 fF of wire
.ends clamp_delay
