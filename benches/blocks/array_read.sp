* Array read: V1 and V0 after the plate step, Vref from the shorted reference pair

.lib cornerMOShv.lib mos_tt
.include $ROOT/circuits/fe_cell.spice
.include $ROOT/circuits/fe_array.spice
.include $ROOT/circuits/bl_io.spice
.include $ROOT/circuits/ref_io.spice

.param vdd = 3.3
.temp 25
.option method=gear reltol=1e-4

* SUPPLY AND STROBES
Vdda vdda 0 {vdd}
Vpre pre_in 0 pwl(0 {vdd} 7.8n {vdd} 8n 0)
Vwl wl_in 0 pwl(0 0 8n 0 8.5n {vdd})
Vpl pl_in 0 pwl(0 0 10n 0 11n {vdd})
Vrefs refs_in 0 pwl(0 0 18n 0 18.3n {vdd})
Rpre pre_in pre 1k
Rwl wl_in wl0 200                        $ wordline driver output
Rpl pl_in pl0 200                        $ plateline driver output
Rrefs refs_in refs 1k

* ARRAY
* Row 0 holds 1 in the even data columns and 0 in the odd ones, RBL 1 and RBLB 0.
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rbl rblb
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fe_array row0=341

* BITLINE I/O
* The reference lines get their short-switch charge from ref_io, so their dummies stay off.
Cwire_ovb ovb 0 20f                      $ overwrite bus wire estimate
Xio0 bl0 ovb pre 0 0 0 refs vdda 0 bl_io
Xio1 bl1 ovb pre 0 0 0 refs vdda 0 bl_io
Xio2 bl2 ovb pre 0 0 0 refs vdda 0 bl_io
Xio3 bl3 ovb pre 0 0 0 refs vdda 0 bl_io
Xio4 bl4 ovb pre 0 0 0 refs vdda 0 bl_io
Xio5 bl5 ovb pre 0 0 0 refs vdda 0 bl_io
Xio6 bl6 ovb pre 0 0 0 refs vdda 0 bl_io
Xio7 bl7 ovb pre 0 0 0 refs vdda 0 bl_io
Xio_rbl rbl ovb pre 0 0 0 0 vdda 0 bl_io
Xio_rblb rblb ovb pre 0 0 0 0 vdda 0 bl_io
Xref rbl rblb refs vdda 0 ref_io

* CONVERTER GATES
* The converter unit (2u/2u HV NMOS, gate on the line) with the sense cascode off. Its gate
* capacitance runs from about 7 fF at V0 to 18 fF at V1.
XMgate_bl0 0 bl0 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl1 0 bl1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl2 0 bl2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl3 0 bl3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl4 0 bl4 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl5 0 bl5 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl6 0 bl6 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_bl7 0 bl7 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_rbl 0 rbl 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgate_rblb 0 rblb 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* THRESHOLD AND PASS LIMIT
* Constant-current threshold (100 nA W/L) of an HV NMOS with its source grounded, and the highest
* source voltage the access device still passes with its gate and drain at VDDA.
Ivth vdda vth_gate 222n
XMvth vth_gate vth_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ipass pass_source 0 133n
XMpass vdda vdda pass_source 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.control
save v(bl0) v(bl1) v(rbl) v(rblb) v(vth_gate) v(pass_source)

* DECK SUPPLY AND TEMPERATURE
tran 20p 28n
meas tran v1 find v(bl0) at=17.9n
meas tran v0 find v(bl1) at=17.9n
meas tran v1_ref find v(rbl) at=17.9n
meas tran v0_ref find v(rblb) at=17.9n
meas tran vref find v(rbl) at=26n
meas tran one_at_sense find v(bl0) at=26n
meas tran zero_at_sense find v(bl1) at=26n
meas tran vth find v(vth_gate) at=1n
meas tran pass_limit find v(pass_source) at=1n
let midpoint = (v1 + v0) / 2
let midpoint_over_vth = midpoint - vth
let pass_margin = pass_limit - v1
let vref_error_mv = 1000 * (vref - (one_at_sense + zero_at_sense) / 2)
print midpoint midpoint_over_vth pass_margin vref_error_mv

* 3.0 V AND -20 C, ss_cold WITH THE ss MODELS
alterparam vdd = 3.0
reset
option temp = -20
tran 20p 28n
meas tran v1_cold find v(bl0) at=17.9n
meas tran v0_cold find v(bl1) at=17.9n
meas tran v1_ref_cold find v(rbl) at=17.9n
meas tran v0_ref_cold find v(rblb) at=17.9n
meas tran vref_cold find v(rbl) at=26n
meas tran one_at_sense_cold find v(bl0) at=26n
meas tran zero_at_sense_cold find v(bl1) at=26n
meas tran vth_cold find v(vth_gate) at=1n
meas tran pass_limit_cold find v(pass_source) at=1n
let midpoint_cold = (v1_cold + v0_cold) / 2
let midpoint_over_vth_cold = midpoint_cold - vth_cold
let pass_margin_cold = pass_limit_cold - v1_cold
let vref_error_mv_cold = 1000 * (vref_cold - (one_at_sense_cold + zero_at_sense_cold) / 2)
print midpoint_cold midpoint_over_vth_cold pass_margin_cold vref_error_mv_cold
.endc
.end
