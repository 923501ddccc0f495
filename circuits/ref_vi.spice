.subckt ref_vi RBL RBLB SEN PG PC VDDA VSS

* CONVERTERS
XN1 D1 RBL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit, gm/ID 5 at 1.0 V, 8 uA, 4 um2 for 3.5 mV
XN2 D2 RBLB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit

* SEN CASCODES
XS1 B SEN D1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the column's
XS2 B SEN D2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODE DIODE, TWO UNITS
XE1 E1 SENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; SEN switch, as the column's
XE2 E2 SENB VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 A PG E1 VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; mirror unit, gm/ID 3.5 at 4 uA/um, 2 um2 for 2 mV
XP2 A PG E2 VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 B PC A VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; cascode unit, short for a light PC line
XC2 B PC A VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIODE SWITCHES
* The diode connections open while SEN is low, so PG and PC keep the last read's levels on their
* own capacitance. Left as plain diodes they drift to VDDA and need over 10 ns to come back.
XGP PG SENB A VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; long, low leakage while held
XGN PC SEN B VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN SENB SEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP SENB SEN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ref_vi
