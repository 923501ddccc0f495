vddl_ok trip points, OK after VDDL returns, VDDA ramps, static current and a floating VDDL
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/circuits/vddl_ok.spice
.param vdd=3.3 vddl=1.2
.temp 25
.option method=gear reltol=1e-4

* SUPPLIES
* VDDA comes up first, then VDDL ramps slowly up and down so the trip points can be read off it.
Vsupply supply 0 {vdd}
Vlogic logic 0 {vddl}
Vdda vdda 0 pwl(0 0 1u {vdd})
Vvddl vddl_source 0 pwl(0 0 3u 0 15u 1.44 20u 1.44 32u 0 35u 0)
Rvddl vddl_source vddl 10
Vvss vss 0 0

* DRIVEN VDDL
Xdetect vddl ok vdda vss vddl_ok
Cok_gates ok vss 540f $ OK gates of 54 level shifters, 10 fF each

* VDDL LOST AND BACK
* as in the power-up bench: VDDL returns in 20 ns and falls in 5 ns
Vdda_step vdda_step 0 pwl(0 0 1u {vdd})
Vvddl_step vddl_step_source 0 pwl(0 0 3u 0 3.02u {vddl} 5u {vddl} 5.005u 0 6u 0 6.02u {vddl})
Rvddl_step vddl_step_source vddl_step 10
Xstep vddl_step ok_step vdda_step vss vddl_ok
Cok_step ok_step vss 540f

* VDDA RAMPS WITHOUT VDDL
* 1 us, 20 ns (the power-up bench) and 5 ns
Vdda_ramp1 vdda_ramp1 0 pwl(0 0 1u {vdd})
Xramp1 vss ok_ramp1 vdda_ramp1 vss vddl_ok
Cok_ramp1 ok_ramp1 vss 540f
Vdda_ramp2 vdda_ramp2 0 pwl(0 0 20n {vdd})
Xramp2 vss ok_ramp2 vdda_ramp2 vss vddl_ok
Cok_ramp2 ok_ramp2 vss 540f
Vdda_ramp3 vdda_ramp3 0 pwl(0 0 5n {vdd})
Xramp3 vss ok_ramp3 vdda_ramp3 vss vddl_ok
Cok_ramp3 ok_ramp3 vss 540f

* FLOATING VDDL
* The rail has 1 pF and leaks 0.3 uA from VDDA, a pessimistic estimate.
Vdda_float vdda_float 0 pwl(0 0 1u {vdd})
Xfloat vddl_float ok_float vdda_float vss vddl_ok
Crail vddl_float vss 1p
Rleak vdda_float vddl_float 10meg
Cok_float ok_float vss 540f

.tran 2n 35u 0 2n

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

* OK switches once each way on the slow ramp
* A later crossing than the first counts as a second edge.
let rise_first = -999
let rise_last = -999
let fall_first = -999
let fall_last = -999
meas tran rise_first when v(ok)=$&half td=3u rise=1
meas tran rise_last when v(ok)=$&half td=3u rise=last
meas tran fall_first when v(ok)=$&half td=3u fall=1
meas tran fall_last when v(ok)=$&half td=3u fall=last
if rise_last = -999
  let failures = failures + 1
end
if fall_last = -999
  let failures = failures + 1
end
let ok_edges = 2 + (rise_last gt rise_first) + (fall_last gt fall_first)

* OK after VDDL returns and after it is lost
let half_logic = v(logic)[0]/2
let ok_return = -999
let ok_full = -999
let ok_loss = -999
let ok_rise = -999
meas tran ok_return trig v(vddl_step) val=$&half_logic rise=1 td=5.9u targ v(ok_step) val=$&half rise=1 td=5.9u
meas tran ok_full when v(ok_step)=$&vdd_value*0.9 rise=1 td=5.9u
meas tran ok_loss trig v(vddl_step) val=$&half_logic fall=1 td=4.9u targ v(ok_step) val=$&half fall=1 td=4.9u
meas tran ok_rise trig v(ok_step) val=$&vdd_value*0.1 rise=1 td=5.9u targ v(ok_step) val=$&vdd_value*0.9 rise=1 td=5.9u
if ok_return = -999
  let failures = failures + 1
end
if ok_full = -999
  let failures = failures + 1
end
if ok_loss = -999
  let failures = failures + 1
end
if ok_rise = -999
  let failures = failures + 1
end

* OK during VDDA ramps with VDDL at 0 V
let ramp_peak1 = -999
let ramp_peak2 = -999
let ramp_peak3 = -999
meas tran ramp_peak1 max v(ok_ramp1) from=0 to=3u
meas tran ramp_peak2 max v(ok_ramp2) from=0 to=3u
meas tran ramp_peak3 max v(ok_ramp3) from=0 to=3u
if ramp_peak1 = -999
  let failures = failures + 1
end
if ramp_peak2 = -999
  let failures = failures + 1
end
if ramp_peak3 = -999
  let failures = failures + 1
end
let ok_ramp_max = max(max(ramp_peak1, ramp_peak2), ramp_peak3)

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
let ok_return_ns = ok_return*1e9
let ok_full_ns = (ok_full - 6u)*1e9
let ok_loss_ns = ok_loss*1e9
let ok_rise_ns = ok_rise*1e9
let idd_off_ua = -idd_off*1e6
let idd_on_ua = -idd_on*1e6
let iddl_on_ua = -iddl_on*1e6
echo "trip_rise_v = $&trip_rise"
echo "trip_fall_v = $&trip_fall"
echo "ok_edges = $&ok_edges"
echo "ok_after_vddl_half_ns = $&ok_return_ns"
echo "ok_90pct_after_vddl_return_ns = $&ok_full_ns"
echo "ok_rise_10_90_ns = $&ok_rise_ns"
echo "ok_fall_after_vddl_half_ns = $&ok_loss_ns"
echo "ok_vdda_ramp_max_v = $&ok_ramp_max"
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
