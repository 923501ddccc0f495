* 1T1C ferroelectric cell. A stored 1 is p0 = -1: it switches when PL steps high with BL at 0 V
* and gives the larger bitline voltage. BL high with PL low writes 1, BL low with PL high writes 0.
.subckt fe_cell BL WL PL VSS p0=1 fatigue=0
.model fecap_cell fecap

XMaccess BL WL SN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ passes the 60 fC of a switch in under 1 ns, 16 drains add only 6.2 fF to the bitline
Nfe PL SN fecap_cell p0={p0} fatigue={fatigue}
.ends fe_cell
