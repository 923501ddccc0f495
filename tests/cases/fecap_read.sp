* Cell read from each stated polarization, plate step with the bitline floating from 0 V

.lib cornerMOShv.lib mos_tt
.include $ROOT/circuits/fe_cell.spice

.param vdd = 3.3
.temp 25

Vwl wl_in 0 pwl(0 0 1n 0 1.5n {vdd})
Vpl pl_in 0 pwl(0 0 3n 0 4n {vdd})
Rwl wl_in wl 200
Rpl pl_in pl 200

Xone bl_one wl pl 0 fe_cell p0=-1
Xzero bl_zero wl pl 0 fe_cell p0=1
Cbl_one bl_one 0 45f
Cbl_zero bl_zero 0 45f
Rleak_one bl_one 0 1G                   $ sets the floating bitline at 0 V in DC
Rleak_zero bl_zero 0 1G

.control
tran 10p 15n
meas tran v_one find v(bl_one) at=14n
meas tran v_zero find v(bl_zero) at=14n
meas tran v_one_before find v(bl_one) at=2.9n
meas tran v_zero_before find v(bl_zero) at=2.9n
.endc
.end
