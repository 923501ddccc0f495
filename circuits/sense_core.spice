.subckt sense_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL RBLB SEN WB TB0_0 TB0_1 TB0_2 TB0_3 TB1_0
+ TB1_1 TB1_2 TB1_3 TB2_0 TB2_1 TB2_2 TB2_3 TB3_0 TB3_1 TB3_2 TB3_3 TB4_0 TB4_1 TB4_2 TB4_3 TB5_0 TB5_1
+ TB5_2 TB5_3 TB6_0 TB6_1 TB6_2 TB6_3 TB7_0 TB7_1 TB7_2 TB7_3 SENP0 SENP1 SENP2 SENP3 SENP4 SENP5
+ SENP6 SENP7 NB NC VDDA VSS

* REFERENCE
Xref RBL RBLB SEN SENB NB G8 G9 PG PC VDDA VSS ref_vi

* COLUMNS
Xcol0 BL0 SEN SENB NB G0 PG PK SENP0 VDDA VSS col_vi
Xcol1 BL1 SEN SENB NB G1 PG PK SENP1 VDDA VSS col_vi
Xcol2 BL2 SEN SENB NB G2 PG PK SENP2 VDDA VSS col_vi
Xcol3 BL3 SEN SENB NB G3 PG PK SENP3 VDDA VSS col_vi
Xcol4 BL4 SEN SENB NB G4 PG PK SENP4 VDDA VSS col_vi
Xcol5 BL5 SEN SENB NB G5 PG PK SENP5 VDDA VSS col_vi
Xcol6 BL6 SEN SENB NB G6 PG PK SENP6 VDDA VSS col_vi
Xcol7 BL7 SEN SENB NB G7 PG PK SENP7 VDDA VSS col_vi

* TRIM
Xtrim0 TB0_0 TB0_1 TB0_2 TB0_3 G0 TG PK YB SEN SENB WBD SENP0 VDDA VSS trim_dac
Xtrim1 TB1_0 TB1_1 TB1_2 TB1_3 G1 TG PK YB SEN SENB WBD SENP1 VDDA VSS trim_dac
Xtrim2 TB2_0 TB2_1 TB2_2 TB2_3 G2 TG PK YB SEN SENB WBD SENP2 VDDA VSS trim_dac
Xtrim3 TB3_0 TB3_1 TB3_2 TB3_3 G3 TG PK YB SEN SENB WBD SENP3 VDDA VSS trim_dac
Xtrim4 TB4_0 TB4_1 TB4_2 TB4_3 G4 TG PK YB SEN SENB WBD SENP4 VDDA VSS trim_dac
Xtrim5 TB5_0 TB5_1 TB5_2 TB5_3 G5 TG PK YB SEN SENB WBD SENP5 VDDA VSS trim_dac
Xtrim6 TB6_0 TB6_1 TB6_2 TB6_3 G6 TG PK YB SEN SENB WBD SENP6 VDDA VSS trim_dac
Xtrim7 TB7_0 TB7_1 TB7_2 TB7_3 G7 TG PK YB SEN SENB WBD SENP7 VDDA VSS trim_dac

* TRIM BIAS
* Two halves, one on each reference converter gate, so that every gate node carries the same gate load as a
* data gate with its trim sink. Together they give 16 LSB into the TG diode. Between reads a
* replica pair on NB carries the same current, so TG never floats.
XB1 BD G8 VSS VSS sg13_hv_nmos w=0.32u l=2u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u     ; as the trim sink
XB2 BD G9 VSS VSS sg13_hv_nmos w=0.32u l=2u ng=1 as=0.11p ad=0.11p ps=1.32u pd=1.32u     ; as the trim sink
XBS TG SEN BD VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u    ; SEN switch for both halves
XBQ BQ NB VSS VSS sg13_hv_nmos w=0.64u l=2u ng=1 as=0.22p ad=0.22p ps=1.96u pd=1.96u     ; replica of XB1 and XB2
XBQS TG SENB BQ VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; as XBS, on while SEN is low
XBD TG TG VDDA VDDA sg13_hv_pmos w=4.8u l=0.4u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u ; 16 LSB, gm/ID 14 at 0.53 uA/um, short L for a fast TG line

* PRE-BIAS LEVEL
* NB is a converter unit at 3.6 uA/um, near the unit's current density, so it sits near Vref at every
* corner. The converter gates rejoin it from the bitline levels as SEN falls, and PC moves about three
* times as far as NB through the replicas, so the diode carries 7 uA to bring NB back within 0.3 mV
* before the next SEN, even at ss_cold. A larger capacitor would only slow that recovery.
XRNB VDDA NB VSS rhigh w=0.5u l=100u                                                ; about 7 uA
XNB NB NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCNB NB VSS cap_cmim w=14u l=14u                                                    ; 0.3 pF against SEN's edges

* CLAMP BIAS
* As CLAMP rises the eight clamp replicas form their channels and draw about 0.1 pC from their gate
* line. On NB that left every held line tens of millivolts off at the next SEN, so they have their
* own diode at NB's current density, which has the 44 ns from CLAMP to the next SEN. At half this
* current M was still 3 mV off there, because M moves three times as far as NC.
XRNC1 VDDA NC VSS rhigh w=0.5u l=100u                                               ; two of XRNB, twice its diode
XRNC2 VDDA NC VSS rhigh w=0.5u l=100u
XNC NC NC VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* COPY CASCODE BIAS
* The copies' and trim sources' cascodes take their gate from PK, a replica of one reference half
* that nothing else loads, so no column's swing reaches PC. Their overlap still couples every sense
* node's swing into PK, which the capacitor holds during the integration. A larger one left PK
* drifting from read to read, because the latched rails kick it at LEN and at CLAMP.
XKE KE VSS VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as XE1 in ref_vi
XKP KG KG KE VDDA sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; as XP1
XKC PK PK KG VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; as XC1
XKN PK NB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one unit on NB, 8 uA
XCPK VDDA PK cap_cmim w=11.5u l=11.5u                                                ; 0.2 pF

* TRIM REST LEVEL
* An 8-LSB source and a trim cascode in series give the level of Y in a read. The eight resting
* cascodes share its current, so YB sits about an LSB's level lower and passes almost nothing to SENP.
XYA YB TG VDDA VDDA sg13_hv_pmos w=2.4u l=0.4u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u  ; as the 8-LSB source
XYC VSS PK YB VDDA sg13_hv_pmos w=4.5u l=0.4u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; as the trim cascode

* TRIM ENABLE BUFFER
* The eight enable gates on WB itself slowed its fall at 75 ns, where PRE starts the bitline
* discharge as WB releases the writeback drivers, and the bitline blocks drew 1 uA more in reads
* of all-ones rows at tt. The buffer loads WB with one small inverter.
XWN1 WBI WB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWP1 WBI WB VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XWN2 WBD WBI VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; drives the eight enable gates
XWP2 WBD WBI VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SEN INVERTER
* SENB turns on the eight mirror copies. Slower than SEN, it left the converters sinking alone and
* dragged every clamped SENP down by 0.17 V, so it falls in about 0.3 ns into 60 fF.
XIN SENB SEN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIP SENB SEN VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE ESTIMATES
Cwire_PG PG VSS 20f  ; line across ten units
Cwire_PC PC VSS 20f
Cwire_TG TG VSS 20f
.ends sense_core
