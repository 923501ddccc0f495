.subckt trim_dac TB0 TB1 TB2 TB3 G TG PK YB SEN SENB WB SENP VDDA VSS

* ENABLE
* Off while WB is high (37 to 75 ns), after the latch has decided, when the sources' current would
* only go into a latched sense node or YB. While CLAMP is high it goes into M in place of the clamp
* replica's own current. Off, T falls only to where the sources cut off (3.085 V at tt), so WB's
* fall lifts it by about 0.2 V and TG settles within 10 ns at tt, 35 ns before the next SEN.
XEN T WB VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 5 mV drop at code 8 (tt)

* BIT SWITCHES, ACTIVE LOW
XB0 A0 TB0 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u      ; minimum, carries under 2 uA
XB1 A1 TB1 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XB2 A2 TB2 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XB3 A3 TB3 T VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* BINARY SOURCES
* The sources conduct from WB's fall to its next rise, so SEN never moves A0 to A3. Enabled at SEN,
* they lifted the shared TG line by 0.12 V (code 8) to 0.26 V (code 15) at ss_cold. It was still
* 11 to 43 mV high at LEN, so the larger codes lost current and the trim ran out of range there.
XA0 Y TG A0 VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; 1 LSB, 1/16 of the TG diode, gm/ID 14 at 0.53 uA/um
XA1 Y TG A1 VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u  ; 2 LSB
XA2 Y TG A2 VDDA sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u  ; 4 LSB
XA3 Y TG A3 VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u  ; 8 LSB

* OUTPUT CASCODE
* With their drains on SENP the sources coupled each column's swing into TG, which every column
* shares. The cascode holds their drains near 1.9 V instead, and its gate sits on the copies'
* cascode bias, which is decoupled.
XAC SENP PK Y VDDA sg13_hv_pmos w=4.5u l=0.4u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u   ; as wide as the four sources, so SENP keeps its load
* Between reads the sources' current goes to YB, just below Y's level in a read, so Y starts each
* read from YB and not from the latched SENP. A PMOS switch on SEN stopped the macro with "timestep
* too small" as SEN rose.
XYR Y SENB YB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* FIXED SINK
* The sink converts the column's own converter gate, so it equals 8 LSB at the threshold and tracks
* the converter over corners. Its gate load is repeated on G1 and G0 by the trim bias halves.
XK K G VSS VSS sg13_hv_nmos w=0.32u l=2u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u      ; 8 LSB, 0.16 of a converter unit, so 1 LSB is 4 mV at gm/ID 5
XKS SENP SEN K VSS sg13_hv_nmos w=0.32u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u  ; SEN switch
.ends trim_dac
