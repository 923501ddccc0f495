level_shifter delay, power-up with VDDL absent, and VDDL lost
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/circuits/level_shifter.spice
.include $ROOT/circuits/vddl_ok.spice
.param vdd=3.3 vddl=1.2
.temp 25
.option method=gear reltol=1e-4

* SUPPLIES
* VDDA is up at 1 us, VDDL follows from 3 us to 5 us and collapses at 7 us.
Vsupply supply 0 {vdd}
Vlogic logic 0 {vddl}
Vdda_detect vdda_detect 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
Vvddl vddl_source 0 pwl(0 0 3u 0 5u {vddl} 7u {vddl} 7.05u 0)
Rvddl vddl_source vddl 10
Vvss vss 0 0

* DETECTOR
Xdetect vddl ok vdda_detect vss vddl_ok
Cok_gates ok vss 510f $ OK gates of the other 51 level shifters

* SHIFTER UNDER TEST
* Its input is driven from its own source, so IN is high while VDDL is still 0 V.
Vin in_source 0 pwl(0 0 0.1u {vddl} 6u {vddl} 6.0002u 0 6.05u 0 6.0502u {vddl})
Rin in_source in 1k
Xshift in out outb ok vddl vdda vss level_shifter
Cout out vss 20f
Coutb outb vss 20f

* FLOATING INPUT
* own supply, so its undefined input does not enter the settled current
Vdda_float vdda_float 0 pwl(0 0 1u {vdd})
Xfloat in_float out_float outb_float ok vddl vdda_float vss level_shifter
Cout_float out_float vss 20f
Coutb_float outb_float vss 20f

* INPUT LOW WHEN VDDL IS LOST
Rlow vss in_low 1k
Xlow in_low out_low outb_low ok vddl vdda vss level_shifter
Cout_low out_low vss 20f
Coutb_low outb_low vss 20f

* LOWEST VDDL THAT THE SHIFTER FOLLOWS
* OK is held at VDDA while VDDL falls slowly and the pin toggles from an inverter on VDDL, so the
* last OUT edge gives the VDDL below which the shifter holds a stale state.
Vdda_follow vdda_follow 0 pwl(0 0 1u {vdd})
Vvddl_follow vddl_follow 0 pwl(0 0 1u 0 1.2u 1.2 2u 1.2 18u 0.4)
Vpin_follow pin_follow_b 0 pulse(0 1.44 2u 1n 1n 249n 500n)
Xpin_follow_p pin_follow pin_follow_b vddl_follow vddl_follow sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpin_follow_n pin_follow pin_follow_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfollow pin_follow out_follow outb_follow vdda_follow vddl_follow vdda_follow vss level_shifter
Cout_follow out_follow vss 20f
Coutb_follow outb_follow vss 20f

.tran 0.2n 18u

.control
run
let vdd_value = v(supply)[0]
let half = vdd_value/2
let tenth = vdd_value/10
let half_logic = v(logic)[0]/2
let failures = 0

* OUT with VDDL at 0 V, and the VDDL level at which OUT first follows IN
let out_dead = -999
let out_float_dead = -999
let vddl_enable = -999
meas tran out_dead max v(out) from=0 to=3u
meas tran out_float_dead max v(out_float) from=0 to=3u
meas tran vddl_enable find v(vddl) when v(out)=$&tenth rise=1 td=3u
if out_dead = -999
  let failures = failures + 1
end
if out_float_dead = -999
  let failures = failures + 1
end
if vddl_enable = -999
  let failures = failures + 1
end

* DELAYS
let out_fall = -999
let out_rise = -999
let outb_rise = -999
let outb_fall = -999
meas tran out_fall trig v(in) val=$&half_logic fall=1 td=5.9u targ v(out) val=$&half fall=1 td=5.9u
meas tran out_rise trig v(in) val=$&half_logic rise=1 td=6.02u targ v(out) val=$&half rise=1 td=6.02u
meas tran outb_rise trig v(in) val=$&half_logic fall=1 td=5.9u targ v(outb) val=$&half rise=1 td=5.9u
meas tran outb_fall trig v(in) val=$&half_logic rise=1 td=6.02u targ v(outb) val=$&half fall=1 td=6.02u
if out_fall = -999
  let failures = failures + 1
end
if out_rise = -999
  let failures = failures + 1
end
if outb_rise = -999
  let failures = failures + 1
end
if outb_fall = -999
  let failures = failures + 1
end

* STATIC CURRENT
* two shifters settled, VDDL absent and then present
let idd_dead = -999
let idd_settled = -999
meas tran idd_dead avg i(Vdda) from=2u to=3u
meas tran idd_settled avg i(Vdda) from=6.5u to=6.9u
if idd_dead = -999
  let failures = failures + 1
end
if idd_settled = -999
  let failures = failures + 1
end

* VDDL LOST
* OUT of the shifter with IN high must fall once OK falls, OUT with IN low must stay low.
let t_ok_fall = -999
let t_out_lost = -999
let out_low_max = -999
meas tran t_ok_fall when v(ok)=$&half fall=1 td=7u
meas tran t_out_lost when v(out)=$&tenth fall=1 td=7u
meas tran out_low_max max v(out_low) from=6.9u to=8u
if t_ok_fall = -999
  let failures = failures + 1
end
if t_out_lost = -999
  let failures = failures + 1
end
if out_low_max = -999
  let failures = failures + 1
end

* last OUT edge of the shifter whose OK is held high
let vddl_follow_low = -999
meas tran vddl_follow_low find v(vddl_follow) when v(out_follow)=$&half cross=last
if vddl_follow_low = -999
  let failures = failures + 1
end

let delay_out_rise_ns = out_rise*1e9
let delay_out_fall_ns = out_fall*1e9
let delay_outb_rise_ns = outb_rise*1e9
let delay_outb_fall_ns = outb_fall*1e9
let delay_ns = max(max(delay_out_rise_ns, delay_out_fall_ns), max(delay_outb_rise_ns, delay_outb_fall_ns))
let idd_dead_ua = -idd_dead*1e6
let idd_settled_ua = -idd_settled*1e6
let ok_fall_ns = (t_ok_fall - 7u)*1e9
let out_lost_ns = (t_out_lost - 7u)*1e9
echo "out_vddl_off_in_high_v = $&out_dead"
echo "out_vddl_off_in_float_v = $&out_float_dead"
echo "vddl_at_out_rise_v = $&vddl_enable"
echo "delay_out_rise_ns = $&delay_out_rise_ns"
echo "delay_out_fall_ns = $&delay_out_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "idd_vddl_off_ua = $&idd_dead_ua"
echo "idd_settled_ua = $&idd_settled_ua"
echo "ok_fall_after_loss_ns = $&ok_fall_ns"
echo "out_low_after_loss_ns = $&out_lost_ns"
echo "out_in_low_loss_max_v = $&out_low_max"
echo "vddl_lowest_followed_v = $&vddl_follow_low"
echo "measure_failures = $&failures"
.endc
.end
