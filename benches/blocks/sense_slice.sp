sense slice: sense core, eight latches, floating bitlines

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/circuits/ref_vi.spice
.include $ROOT/circuits/col_vi.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/sense_core.spice
.include $ROOT/circuits/sense_latch.spice
* rshunt gives the held bias lines a DC path, without which the operating point fails.
.option method=gear reltol=1e-4 rshunt=1e12

.param vdda=3.3 vddl=1.2 pg0=2.2 pc0=0.85 tg0=2.6

* SUPPLIES
VACORE vdda_core 0 {vdda}
VALATCH vdda_latch 0 {vdda}
VL vddl 0 {vddl}

* STROBES, LEVEL-SHIFTED, 1 KOHM SOURCE
VPRE pre_s 0 PULSE({vdda} 0 8n 0.3n 0.3n 66.7n 100n)
VSEN sen_s 0 PULSE(0 {vdda} 20n 0.3n 0.3n 11.7n 100n)
VLEN len_s 0 PULSE(0 {vdda} 26n 0.3n 0.3n 47.7n 100n)
VWE we_s 0 0
VD d_s 0 0
RPRE pre_s pre 1k
RSEN sen_s sen 1k
RLEN len_s len 1k
RWE we_s we 1k
RD d_s d 1k

* TRIM BITS, ACTIVE LOW, ONE BUS PER BIT POSITION
VTB0 tb0_s 0 {vdda}
RTB0 tb0_s tb0 1k
VTB1 tb1_s 0 {vdda}
RTB1 tb1_s tb1 1k
VTB2 tb2_s 0 {vdda}
RTB2 tb2_s tb2 1k
VTB3 tb3_s 0 0
RTB3 tb3_s tb3 1k

* BITLINES
* Each line is set through 1 kOhm until 17 ns and then floats, as after an overwrite. The
* reference pair is joined at 18 ns.
.model release sw vt=0.5 vh=0.1 ron=1k roff=1e13
.model join sw vt=0.5 vh=0.1 ron=2k roff=1e13
VREL rel 0 PWL(0 1 17n 1 17.2n 0)
VJOIN joined 0 PWL(0 0 18n 0 18.2n 1)
VBL0 bl0_s 0 1.0
SBL0 bl0_s bl0 rel 0 release
CBL0 bl0 0 45f
VBL1 bl1_s 0 1.0
SBL1 bl1_s bl1 rel 0 release
CBL1 bl1 0 45f
VBL2 bl2_s 0 1.0
SBL2 bl2_s bl2 rel 0 release
CBL2 bl2 0 45f
VBL3 bl3_s 0 1.0
SBL3 bl3_s bl3 rel 0 release
CBL3 bl3 0 45f
VBL4 bl4_s 0 1.0
SBL4 bl4_s bl4 rel 0 release
CBL4 bl4 0 45f
VBL5 bl5_s 0 1.0
SBL5 bl5_s bl5 rel 0 release
CBL5 bl5 0 45f
VBL6 bl6_s 0 1.0
SBL6 bl6_s bl6 rel 0 release
CBL6 bl6 0 45f
VBL7 bl7_s 0 1.0
SBL7 bl7_s bl7 rel 0 release
CBL7 bl7 0 45f
VR1 rbl_s 0 1.5
SR1 rbl_s rbl rel 0 release
CR1 rbl 0 45f
VR0 rblb_s 0 0.5
SR0 rblb_s rblb rel 0 release
CR0 rblb 0 45f
SJ rbl rblb joined 0 join

* SENSE CORE
Xcore bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rbl rblb sen
+ tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3 tb0 tb1 tb2 tb3
+ senp0 senp1 senp2 senp3 senp4 senp5 senp6 senp7 vdda_core 0 sense_core

* LATCHES
* Each hold latch starts at 0, so a 1 shows a Q edge.
Xlatch0 senp0 pre len we d data0 q0 vdda_latch vddl 0 sense_latch
Cwire_senp0 senp0 0 5f  ; wire estimate, core to latch
CDATA0 data0 0 5f  ; writeback driver gate and wire
CQ0 q0 0 10f  ; standard-cell input and wire
Xlatch1 senp1 pre len we d data1 q1 vdda_latch vddl 0 sense_latch
Cwire_senp1 senp1 0 5f  ; wire estimate, core to latch
CDATA1 data1 0 5f  ; writeback driver gate and wire
CQ1 q1 0 10f  ; standard-cell input and wire
Xlatch2 senp2 pre len we d data2 q2 vdda_latch vddl 0 sense_latch
Cwire_senp2 senp2 0 5f  ; wire estimate, core to latch
CDATA2 data2 0 5f  ; writeback driver gate and wire
CQ2 q2 0 10f  ; standard-cell input and wire
Xlatch3 senp3 pre len we d data3 q3 vdda_latch vddl 0 sense_latch
Cwire_senp3 senp3 0 5f  ; wire estimate, core to latch
CDATA3 data3 0 5f  ; writeback driver gate and wire
CQ3 q3 0 10f  ; standard-cell input and wire
Xlatch4 senp4 pre len we d data4 q4 vdda_latch vddl 0 sense_latch
Cwire_senp4 senp4 0 5f  ; wire estimate, core to latch
CDATA4 data4 0 5f  ; writeback driver gate and wire
CQ4 q4 0 10f  ; standard-cell input and wire
Xlatch5 senp5 pre len we d data5 q5 vdda_latch vddl 0 sense_latch
Cwire_senp5 senp5 0 5f  ; wire estimate, core to latch
CDATA5 data5 0 5f  ; writeback driver gate and wire
CQ5 q5 0 10f  ; standard-cell input and wire
Xlatch6 senp6 pre len we d data6 q6 vdda_latch vddl 0 sense_latch
Cwire_senp6 senp6 0 5f  ; wire estimate, core to latch
CDATA6 data6 0 5f  ; writeback driver gate and wire
CQ6 q6 0 10f  ; standard-cell input and wire
Xlatch7 senp7 pre len we d data7 q7 vdda_latch vddl 0 sense_latch
Cwire_senp7 senp7 0 5f  ; wire estimate, core to latch
CDATA7 data7 0 5f  ; writeback driver gate and wire
CQ7 q7 0 10f  ; standard-cell input and wire
* The held bias lines start where the previous read left them.
.ic v(xcore.pg)={pg0} v(xcore.pc)={pc0} v(xcore.tg)={tg0}
.ic v(xlatch0.hp)=0 v(xlatch1.hp)=0 v(xlatch2.hp)=0 v(xlatch3.hp)=0 v(xlatch4.hp)=0 v(xlatch5.hp)=0 v(xlatch6.hp)=0 v(xlatch7.hp)=0
.control
set corner = mos_tt
set noinit
save v(len) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(data0) v(senp0) i(vacore) i(valatch)
+ v(xcore.pg) v(xcore.pc) v(xcore.tg)

* CORNER
* Loop and result vectors live in the constants plot, because each tran opens a new plot.
let vdda = 3.3
let vddl = 1.2
let temp = 25
let v0 = 0.53
let v1 = 1.60
strcmp slow $corner "mos_ss"
if $slow = 0
  let vdda = 3.0
  let vddl = 1.08
  let temp = -20
  let v0 = 0.50
  let v1 = 1.45
end
strcmp fast $corner "mos_ff"
if $fast = 0
  let vdda = 3.6
  let vddl = 1.32
  let temp = 85
  let v0 = 0.58
  let v1 = 1.75
end
let mid = (v0 + v1)/2
let k = 0
let pass = 0
let step = 0
let offset = 0
let vbl = 0
let errors = 0
let run = 0
let iteration = 0
let centre = 0
let level = 0
let threshold = vector(24)
let low = vector(8)
let high = vector(8)
let pgs = 2.1
let pcs = 0.6
let tgs = 2.6
alterparam vdda = $&vdda
alterparam vddl = $&vddl
reset
option temp = $&temp
echo corner $corner vdda $&vdda vddl $&vddl temp $&temp v0 $&v0 v1 $&v1 mid $&mid

* HELD BIAS LINES
* Reads at the midpoint give the levels that PG, PC and TG keep between reads. The start of each
* read is the mean of the previous start and end, because the plain iteration alternates.
while pass < 4
  alter vr1 dc = $&v1
  alter vr0 dc = $&v0
  let const.k = 0
  while k < 8
    alter vbl$&k dc = $&mid
    let const.k = const.k + 1
  end
  tran 20p 34n
  meas tran pgh find v(xcore.pg) at=33.9n
  meas tran pch find v(xcore.pc) at=33.9n
  meas tran tgh find v(xcore.tg) at=33.9n
  meas tran pgl find v(xcore.pg) at=26n
  meas tran pgr find v(xcore.pg) at=31.5n
  echo pass $&pass: held PG $&pgh PC $&pch TG $&tgh, PG at LEN $&pgl and at 31.5 ns $&pgr
  let const.pgs = (const.pgs + pgh)/2
  let const.pcs = (const.pcs + pch)/2
  let const.tgs = (const.tgs + tgh)/2
  alterparam pg0 = $&pgs
  alterparam pc0 = $&pcs
  alterparam tg0 = $&tgs
  reset
  option temp = $&temp
  let const.pass = const.pass + 1
end

* MARGIN READS
while step < 2
  let const.offset = 0.12 - 0.24*const.step
  let const.vbl = mid + offset
  alter vr1 dc = $&v1
  alter vr0 dc = $&v0
  let const.k = 0
  while k < 8
    alter vbl$&k dc = $&vbl
    let const.k = const.k + 1
  end
  tran 20p 34n
  let const.errors = 0
  let const.k = 0
  while k < 8
    let qv = -1
    meas tran qv find v(q$&k) at=31.5n
    if qv < 0
      echo FAIL no Q sample on column $&k
      let const.errors = const.errors + 1
    end
    if offset > 0
      if qv < vddl/2
        let const.errors = const.errors + 1
      end
    else
      if qv > vddl/2
        let const.errors = const.errors + 1
      end
    end
    let const.k = const.k + 1
  end
  echo margin read at midpoint $&offset V: $&errors wrong columns of 8
  if offset > 0
    let tlen = -1
    let tdata = -1
    let tq = -1
    let const.level = vdda/2
    meas tran tlen when v(len)=$&level rise=1
    let const.level = vdda*0.9
    meas tran tdata when v(data0)=$&level rise=1 td=25n
    let const.level = vddl/2
    meas tran tq when v(q0)=$&level rise=1 td=25n
    if tlen > 0 & tdata > 0 & tq > 0
      let latch_ns = (tdata - tlen)*1e9
      let q_ns = (tq - tlen)*1e9
      echo latch decision, LEN to DATA at 90 percent: $&latch_ns ns, LEN to Q at half VDDL: $&q_ns ns
    else
      echo FAIL latch timing not found
    end
    meas tran qcore integ i(vacore) from=0 to=34n
    meas tran qlatch integ i(valatch) from=0 to=34n
    let qcore_pc = -qcore*1e12
    let qlatch_pc = -qlatch*1e12
    echo VDDA charge per read: sense core $&qcore_pc pC, eight latches $&qlatch_pc pC
  end
  let const.step = const.step + 1
end

* THRESHOLDS
* Every column is bisected at once over 200 mV around the midpoint, for codes 1000, 0000 and 1111.
while run < 3
  if run = 0
    alter vtb0 dc = $&vdda
    alter vtb1 dc = $&vdda
    alter vtb2 dc = $&vdda
    alter vtb3 dc = 0
  end
  if run = 1
    alter vtb3 dc = $&vdda
  end
  if run = 2
    alter vtb0 dc = 0
    alter vtb1 dc = 0
    alter vtb2 dc = 0
    alter vtb3 dc = 0
  end
  let const.low = vector(8)*0 - 0.1
  let const.high = vector(8)*0 + 0.1
  let const.iteration = 0
  while iteration < 8
    alter vr1 dc = $&v1
    alter vr0 dc = $&v0
    let const.k = 0
    while k < 8
      let const.vbl = mid + (const.low[k] + const.high[k])/2
      alter vbl$&k dc = $&vbl
      let const.k = const.k + 1
    end
    tran 20p 34n
    let const.k = 0
    while k < 8
      let qv = -1
      meas tran qv find v(q$&k) at=31.5n
      if qv < 0
        echo FAIL no Q sample on column $&k
      end
      let const.centre = (const.low[k] + const.high[k])/2
      if qv > vddl/2
        let const.high[k] = const.centre
      else
        let const.low[k] = const.centre
      end
      let const.k = const.k + 1
    end
    let const.iteration = const.iteration + 1
  end
  let const.k = 0
  while k < 8
    let const.threshold[8*run + k] = (const.low[k] + const.high[k])/2
    let const.k = const.k + 1
  end
  let const.run = const.run + 1
end
setplot const
let untrimmed = threshold[0,7]*1000
let th0000 = threshold[8,15]*1000
let th1111 = threshold[16,23]*1000
let lsb = (th1111 - th0000)/15
print untrimmed th0000 th1111 lsb
let mean_untrimmed = mean(untrimmed)
let sd_untrimmed = sqrt(mean((untrimmed - mean_untrimmed)^2))
let mean_lsb = mean(lsb)
echo untrimmed threshold from the midpoint: mean $&mean_untrimmed mV, spread $&sd_untrimmed mV rms over 8 columns
echo trim LSB: mean $&mean_lsb mV
echo a search that ends at -99.6 or +99.6 mV is out of range
.endc
.end
