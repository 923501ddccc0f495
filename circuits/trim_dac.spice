.subckt trim_dac TB0 TB1 TB2 TB3 G TG PK YB SEN SENB SENP VDDA VSS

* ENABLE
XEN T SENB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u  ; on only while SEN is high

* BIT SWITCHES, ACTIVE LOW
XB0 A0 TB0 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; minimum, carries under 2 uA
XB1 A1 TB1 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XB2 A2 TB2 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XB3 A3 TB3 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* BINARY SOURCES
* Switches sit above the sources, so no node on the SENP side is left at VDDA between reads.
XA0 Y TG A0 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; 1 LSB, 1/16 of the TG diode, gm/ID 14 at 0.53 uA/um
XA1 Y TG A1 VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u  ; 2 LSB
XA2 Y TG A2 VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; 4 LSB
XA3 Y TG A3 VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u  ; 8 LSB

* OUTPUT CASCODE
* With their drains on SENP the sources coupled each column's swing into TG, which every column
* shares. The cascode holds their drains near 1.9 V instead, and its gate sits on the copies'
* cascode bias, which is decoupled.
XAC SENP PK Y VDDA sg13_hv_pmos w=4.5u l=0.4u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u   ; as wide as the four sources, so SENP keeps its load
* Between reads Y rests on YB, just below its level in a read. Left floating it started near 0 V and
* the sources took 10 ns of the read to charge it. At VDDA the cascode pulled SENP off the clamp.
* A PMOS switch on SEN stopped the macro with "timestep too small" as SEN rose.
XYR Y SENB YB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* FIXED SINK
* The sink converts the column's own converter gate, so it equals 8 LSB at the threshold and tracks
* the converter over corners. Its gate load is repeated on G1 and G0 by the trim bias halves.
XK K G VSS VSS sg13_hv_nmos w=0.32u l=2u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u      ; 8 LSB, 0.16 of a converter unit, so 1 LSB is 4 mV at gm/ID 5
XKS SENP SEN K VSS sg13_hv_nmos w=0.32u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u  ; SEN switch
.ends trim_dac
