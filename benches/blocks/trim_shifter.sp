trim_shifter levels at both analog supply limits, held inactive without VDDL
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/circuits/trim_shifter.spice
.include $ROOT/circuits/vddl_ok.spice
.param vdda_low=3.0 vdda_high=3.6 vddl=1.08
.temp -20
.option method=gear reltol=1e-4

* SUPPLIES
* Both VDDA rails are up at 1 us, VDDL follows from 3 us to 5 us and collapses at 10 us.
* The detectors have their own rails, so the currents are the shifters' alone.
Vdda_low vdda_low 0 pwl(0 0 1u {vdda_low})
Vdda_high vdda_high 0 pwl(0 0 1u {vdda_high})
Vdetect_low detect_low 0 pwl(0 0 1u {vdda_low})
Vdetect_high detect_high 0 pwl(0 0 1u {vdda_high})
Vvddl vddl_source 0 pwl(0 0 3u 0 5u {vddl} 10u {vddl} 10.05u 0)
Rvddl vddl_source vddl 10
Vvss vss 0 0

* INPUT
* Driven from its own source, so IN is high while VDDL is 0 V and after VDDL is lost.
Vin in_source 0 pwl(0 0 0.1u {vddl} 6u {vddl} 6.0005u 0 7.5u 0 7.5005u {vddl})
Rin in_source in 1k

* SHIFTER AT 3.0 V
Xok_low vddl ok_low detect_low vss vddl_ok
Cok_low ok_low vss 300f $ OK gates of the other shifters
Xlow in outb_low ok_low vddl vdda_low vss trim_shifter
Coutb_low outb_low vss 10f $ trim DAC bit switch and wire

* SHIFTER AT 3.6 V
Xok_high vddl ok_high detect_high vss vddl_ok
Cok_high ok_high vss 300f
Xhigh in outb_high ok_high vddl vdda_high vss trim_shifter
Coutb_high outb_high vss 10f

.tran 1n 12u

.control
run
let failures = 0

foreach side low high
  let vdda_value = v(vdda_$side)[length(v(vdda_$side)) - 1]
  let half = vdda_value/2

  * HELD INACTIVE, VDDL AT 0 V AND IN HIGH
  let inactive_$side = -999
  meas tran inactive_$side min v(outb_$side) from=1.5u to=3u
  if inactive_$side = -999
    let failures = failures + 1
  end

  * BOTH LEVELS
  let active_$side = -999
  let idle_$side = -999
  meas tran active_$side find v(outb_$side) at=5.9u
  meas tran idle_$side find v(outb_$side) at=7.4u
  if active_$side = -999
    let failures = failures + 1
  end
  if idle_$side = -999
    let failures = failures + 1
  end

  * DELAYS
  let rise_$side = -999
  let fall_$side = -999
  meas tran rise_$side trig v(in) val=0.54 fall=1 td=5.9u targ v(outb_$side) val=$&half rise=1 td=5.9u
  meas tran fall_$side trig v(in) val=0.54 rise=1 td=7.4u targ v(outb_$side) val=$&half fall=1 td=7.4u
  if rise_$side = -999
    let failures = failures + 1
  end
  if fall_$side = -999
    let failures = failures + 1
  end

  * VDDL LOST WITH IN HIGH
  let lost_$side = -999
  meas tran lost_$side find v(outb_$side) at=11.9u
  if lost_$side = -999
    let failures = failures + 1
  end

  * STATIC CURRENT, IN HIGH AND IN LOW
  let idd_active_$side = -999
  let idd_idle_$side = -999
  meas tran idd_active_$side avg i(Vdda_$side) from=5.5u to=5.9u
  meas tran idd_idle_$side avg i(Vdda_$side) from=7u to=7.4u
  if idd_active_$side = -999
    let failures = failures + 1
  end
  if idd_idle_$side = -999
    let failures = failures + 1
  end
end

let rise_low_ns = rise_low*1e9
let fall_low_ns = fall_low*1e9
let rise_high_ns = rise_high*1e9
let fall_high_ns = fall_high*1e9
let idd_active_low_ua = -idd_active_low*1e6
let idd_idle_low_ua = -idd_idle_low*1e6
let idd_active_high_ua = -idd_active_high*1e6
let idd_idle_high_ua = -idd_idle_high*1e6
echo "outb_vddl_off_3v0_v = $&inactive_low"
echo "outb_vddl_off_3v6_v = $&inactive_high"
echo "outb_in_high_3v0_v = $&active_low"
echo "outb_in_high_3v6_v = $&active_high"
echo "outb_in_low_3v0_v = $&idle_low"
echo "outb_in_low_3v6_v = $&idle_high"
echo "outb_rise_3v0_ns = $&rise_low_ns"
echo "outb_rise_3v6_ns = $&rise_high_ns"
echo "outb_fall_3v0_ns = $&fall_low_ns"
echo "outb_fall_3v6_ns = $&fall_high_ns"
echo "outb_vddl_lost_3v0_v = $&lost_low"
echo "outb_vddl_lost_3v6_v = $&lost_high"
echo "idd_in_high_3v0_ua = $&idd_active_low_ua"
echo "idd_in_high_3v6_ua = $&idd_active_high_ua"
echo "idd_in_low_3v0_ua = $&idd_idle_low_ua"
echo "idd_in_low_3v6_ua = $&idd_idle_high_ua"
echo "measure_failures = $&failures"
.endc
.end
