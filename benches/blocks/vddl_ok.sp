vddl_ok trip point, static current and a floating VDDL
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/circuits/vddl_ok.spice
.param vdd=3.3 vddl=1.2
.temp 25
.option method=gear reltol=1e-4

* SUPPLIES
* VDDA comes up first, then VDDL ramps slowly up and down so the trip points can be read off it.
Vsupply supply 0 {vdd}
Vdda vdda 0 pwl(0 0 1u {vdd})
Vvddl vddl_source 0 pwl(0 0 3u 0 15u 1.44 20u 1.44 32u 0 35u 0)
Rvddl vddl_source vddl 10
Vvss vss 0 0

* DRIVEN VDDL
Xdetect vddl ok vdda vss vddl_ok
Cok_gates ok vss 540f $ OK gates of 54 level shifters, 10 fF each

* FLOATING VDDL
* The rail has 1 pF and leaks 0.3 uA from VDDA, a pessimistic estimate.
Vdda_float vdda_float 0 pwl(0 0 1u {vdd})
Xfloat vddl_float ok_float vdda_float vss vddl_ok
Crail vddl_float vss 1p
Rleak vdda_float vddl_float 10meg
Cok_float ok_float vss 540f

.tran 2n 35u

.control
run
let vdd_value = v(supply)[0]
let half = vdd_value/2
let failures = 0

let trip_rise = -999
let trip_fall = -999
meas tran trip_rise find v(vddl) when v(ok)=$&half td=3u rise=1
meas tran trip_fall find v(vddl) when v(ok)=$&half td=3u fall=1
if trip_rise = -999
  let failures = failures + 1
end
if trip_fall = -999
  let failures = failures + 1
end

* OK must stay low before the ramp and in the floating case
let ok_early = -999
let ok_float_max = -999
let float_max = -999
meas tran ok_early max v(ok) from=0 to=3u
meas tran ok_float_max max v(ok_float) from=0 to=35u
meas tran float_max max v(vddl_float) from=0 to=35u
if ok_early = -999
  let failures = failures + 1
end
if ok_float_max = -999
  let failures = failures + 1
end
if float_max = -999
  let failures = failures + 1
end

* static current with VDDL at 0 V and at full level
let idd_off = -999
let idd_on = -999
let iddl_on = -999
meas tran idd_off avg i(Vdda) from=2u to=3u
meas tran idd_on avg i(Vdda) from=18u to=20u
meas tran iddl_on avg i(Vvddl) from=18u to=20u
if idd_off = -999
  let failures = failures + 1
end
if idd_on = -999
  let failures = failures + 1
end
if iddl_on = -999
  let failures = failures + 1
end

let leak_ua = (vdd_value - float_max)/10e6*1e6
let idd_off_ua = -idd_off*1e6
let idd_on_ua = -idd_on*1e6
let iddl_on_ua = -iddl_on*1e6
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
echo "ok_before_vddl_v = $&ok_early"
echo "ok_floating_max_v = $&ok_float_max"
echo "vddl_floating_max_v = $&float_max"
echo "idd_vddl_off_ua = $&idd_off_ua"
echo "idd_vddl_on_ua = $&idd_on_ua"
echo "iddl_on_ua = $&iddl_on_ua"
echo "floating_leak_ua = $&leak_ua"
echo "measure_failures = $&failures"
.endc
.end
