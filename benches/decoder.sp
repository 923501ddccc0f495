NYACS row decoder through level shifters, all 16 addresses
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/circuits/level_shifter.spice
.include $ROOT/circuits/vddl_ok.spice
.include $ROOT/circuits/row_decoder.spice
.param vdd=3.3 vddl=1.2
.option method=gear reltol=1e-4
.param tstart=600n

* SUPPLIES
* VDDA is up at 100 ns and VDDL ramps in from 200 ns to 400 ns. VDDL is lost at 1093 ns, in the
* seventeenth cycle, while WLE and PLE are asserted on address 0.
Vsupply supply 0 {vdd}
Vlogic logic 0 {vddl}
Vvdda vdda 0 pwl(0 0 100n {vdd})
Vvddl vddl_source 0 pwl(0 0 200n 0 400n {vddl} 1093n {vddl} 1113n 0)
Rvddl vddl_source vddl 10
Vvss vss 0 0

* 1.2 V INPUTS
* Each input is driven by an inverter on VDDL, so the stimulus is the complement and every input
* is asserted while VDDL comes up, and falls with VDDL when it is lost. Cycle k starts at
* tstart + k*30 ns with address k, WLE is asserted from 8 ns to 22 ns and PLE from 10 ns to 20 ns.
Va0 a0_stim 0 pulse(0 {vddl} {tstart} 0.2n 0.2n 29.8n 60n)
Va1 a1_stim 0 pulse(0 {vddl} {tstart} 0.2n 0.2n 59.8n 120n)
Va2 a2_stim 0 pulse(0 {vddl} {tstart} 0.2n 0.2n 119.8n 240n)
Va3 a3_stim 0 pulse(0 {vddl} {tstart} 0.2n 0.2n 239.8n 480n)
Vwle wle_stim 0 pulse(0 {vddl} {tstart-8n} 0.2n 0.2n 15.8n 30n)
Vple ple_stim 0 pulse(0 {vddl} {tstart-10n} 0.2n 0.2n 19.8n 30n)

XDa0n a0_in a0_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDa0p a0_in a0_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XDa1n a1_in a1_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDa1p a1_in a1_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XDa2n a2_in a2_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDa2p a2_in a2_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XDa3n a3_in a3_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDa3p a3_in a3_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XDwlen wle_in wle_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDwlep wle_in wle_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XDplen ple_in ple_stim vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDplep ple_in ple_stim vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* LEVEL SHIFTERS
Xdetect vddl ok vdda vss vddl_ok
Cok_gates ok vss 480f $ OK gates of the other 48 level shifters
Xshift_a0 a0_in a0 a0b ok vddl vdda vss level_shifter
Xshift_a1 a1_in a1 a1b ok vddl vdda vss level_shifter
Xshift_a2 a2_in a2 a2b ok vddl vdda vss level_shifter
Xshift_a3 a3_in a3 a3b ok vddl vdda vss level_shifter
Xshift_wle wle_in wle wle_b ok vddl vdda vss level_shifter
Xshift_ple ple_in ple ple_b ok vddl vdda vss level_shifter

* DECODER AND LOADS
* WL carries 10 access gates and its wire, PL 10 switching cells (about 60 fC each) and its wire.
Xdecoder a0 a0b a1 a1b a2 a2b a3 a3b wle ple wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pl12 pl13 pl14 pl15 vdda vss row_decoder
Cwl0 wl0 vss 40f
Cwl1 wl1 vss 40f
Cwl2 wl2 vss 40f
Cwl3 wl3 vss 40f
Cwl4 wl4 vss 40f
Cwl5 wl5 vss 40f
Cwl6 wl6 vss 40f
Cwl7 wl7 vss 40f
Cwl8 wl8 vss 40f
Cwl9 wl9 vss 40f
Cwl10 wl10 vss 40f
Cwl11 wl11 vss 40f
Cwl12 wl12 vss 40f
Cwl13 wl13 vss 40f
Cwl14 wl14 vss 40f
Cwl15 wl15 vss 40f
Cpl0 pl0 vss 250f
Cpl1 pl1 vss 250f
Cpl2 pl2 vss 250f
Cpl3 pl3 vss 250f
Cpl4 pl4 vss 250f
Cpl5 pl5 vss 250f
Cpl6 pl6 vss 250f
Cpl7 pl7 vss 250f
Cpl8 pl8 vss 250f
Cpl9 pl9 vss 250f
Cpl10 pl10 vss 250f
Cpl11 pl11 vss 250f
Cpl12 pl12 vss 250f
Cpl13 pl13 vss 250f
Cpl14 pl14 vss 250f
Cpl15 pl15 vss 250f

.save v(supply) v(logic) v(vddl) v(ok) v(wle_in) v(ple_in)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(pl8) v(pl9) v(pl10) v(pl11) v(pl12) v(pl13) v(pl14) v(pl15)
* 0.5 ns limit: the same figures as on 0.1 ns within 10 ps at tt, in 27% less CPU
.tran 0.1n 1300n 0 0.5n

.control
run
let vdd_value = v(supply)[0]
let half = vdd_value/2
let high_limit = 0.9*vdd_value
let low_limit = 0.1*vdd_value
let half_logic = v(logic)[0]/2
let tskip = 595n
let failures = 0
let wrong = 0
let addresses = 0
let wl_worst = 0
let pl_worst = 0

* POWER-UP
* No line may rise before the detector starts to release OK.
let t_release = -999
meas tran t_release when v(ok)=$&low_limit rise=1
if t_release = -999
  let failures = failures + 1
  let t_release = 500n
end
let powerup_lines = 0
let r = 0
while r < 16
  let peak = -999
  meas tran peak max v(wl$&r) from=0 to=$&t_release
  if peak = -999
    let failures = failures + 1
  end
  if peak > low_limit
    let powerup_lines = powerup_lines + 1
  end
  let peak = -999
  meas tran peak max v(pl$&r) from=0 to=$&t_release
  if peak = -999
    let failures = failures + 1
  end
  if peak > low_limit
    let powerup_lines = powerup_lines + 1
  end
  let r = r + 1
end

* ADDRESSES
* Each address is sampled 5 ns after its PLE edge, with every line settled, and again 5 ns after
* WLE falls, when every line must be low. It counts only when all its events were found.
let k = 0
while k < 16
  let edge = k + 1
  let found = 0
  let t_wle = -999
  let t_ple = -999
  let t_off = -999
  meas tran t_wle when v(wle_in)=$&half_logic rise=$&edge td=$&tskip
  meas tran t_ple when v(ple_in)=$&half_logic rise=$&edge td=$&tskip
  meas tran t_off when v(wle_in)=$&half_logic fall=$&edge td=$&tskip
  if t_wle = -999
    let found = found + 1
  end
  if t_ple = -999
    let found = found + 1
  end
  if t_off = -999
    let found = found + 1
  end

  let t_wl = -999
  let t_pl = -999
  if found = 0
    meas tran t_wl when v(wl$&k)=$&half rise=1 td=$&t_wle
    meas tran t_pl when v(pl$&k)=$&half rise=1 td=$&t_ple
  end
  if t_wl = -999
    let found = found + 1
  else
    let wl_delay = t_wl - t_wle
    if wl_delay > wl_worst
      let wl_worst = wl_delay
    end
  end
  if t_pl = -999
    let found = found + 1
  else
    let pl_delay = t_pl - t_ple
    if pl_delay > pl_worst
      let pl_worst = pl_delay
    end
  end

  let t_on = t_ple + 5n
  let t_idle = t_off + 5n
  let r = 0
  while r < 16
    let level_wl = -999
    let level_pl = -999
    let idle_wl = -999
    let idle_pl = -999
    meas tran level_wl find v(wl$&r) at=$&t_on
    meas tran level_pl find v(pl$&r) at=$&t_on
    meas tran idle_wl find v(wl$&r) at=$&t_idle
    meas tran idle_pl find v(pl$&r) at=$&t_idle
    if level_wl = -999
      let found = found + 1
    end
    if level_pl = -999
      let found = found + 1
    end
    if idle_wl = -999
      let found = found + 1
    end
    if idle_pl = -999
      let found = found + 1
    end
    if r = k
      if level_wl < high_limit
        let wrong = wrong + 1
      end
      if level_pl < high_limit
        let wrong = wrong + 1
      end
    else
      if level_wl > low_limit
        let wrong = wrong + 1
      end
      if level_pl > low_limit
        let wrong = wrong + 1
      end
    end
    if idle_wl > low_limit
      let wrong = wrong + 1
    end
    if idle_pl > low_limit
      let wrong = wrong + 1
    end
    let r = r + 1
  end

  if found = 0
    let addresses = addresses + 1
  else
    let failures = failures + found
  end
  let k = k + 1
end

* VDDL LOST
* WL0 and PL0 are held until OK falls and must then be low at the end, every other line must
* stay low throughout.
let t_loss = -999
let t_ok_fall = -999
meas tran t_loss when v(vddl)=$&half_logic fall=1 td=1000n
meas tran t_ok_fall when v(ok)=$&half fall=1 td=1000n
if t_loss = -999
  let failures = failures + 1
  let t_loss = 1100n
end
if t_ok_fall = -999
  let failures = failures + 1
end
let loss_lines = 0
let r = 0
while r < 16
  let peak_wl = -999
  let peak_pl = -999
  if r = 0
    meas tran peak_wl find v(wl0) at=1300n
    meas tran peak_pl find v(pl0) at=1300n
  else
    meas tran peak_wl max v(wl$&r) from=$&t_loss to=1300n
    meas tran peak_pl max v(pl$&r) from=$&t_loss to=1300n
  end
  if peak_wl = -999
    let failures = failures + 1
  end
  if peak_pl = -999
    let failures = failures + 1
  end
  if peak_wl > low_limit
    let loss_lines = loss_lines + 1
  end
  if peak_pl > low_limit
    let loss_lines = loss_lines + 1
  end
  let r = r + 1
end

* 50% delays from the 1.2 V WLE and PLE pins to the selected WL and PL
let wl_rise_ns = wl_worst*1e9
let pl_rise_ns = pl_worst*1e9
let ok_fall_ns = (t_ok_fall - t_loss)*1e9
echo "wrong_lines = $&wrong"
echo "addresses = $&addresses"
echo "wl_rise_ns = $&wl_rise_ns"
echo "pl_rise_ns = $&pl_rise_ns"
echo "powerup_lines = $&powerup_lines"
echo "vddl_loss_lines = $&loss_lines"
echo "ok_fall_after_loss_ns = $&ok_fall_ns"
echo "measure_failures = $&failures"
.endc
.end
