* Sawyer-Tower loop of the ferroelectric capacitor

.param fatigue = 0

.model fecap_typ fecap
Vdrive drive 0 sin(0 3 1k 0 0 -90)
Rsource drive top 50
Nfe top sense fecap_typ p0=-1 fatigue={fatigue}
Csense sense 0 10n
Rprobe sense 0 1G                       $ electrometer input, tau = 10 s against a 1 ms period

* The sense node swings only a few microvolts, so the tolerances sit far below it.
.option reltol=1e-4 abstol=1e-18 vntol=1e-12 chgtol=1e-20

.control
tran 100n 2m 0 1u

* charge on the sense capacitor over 0.25 um^2, in uC/cm^2
let polarization = 10e-9 * v(sense) / 0.25e-12 * 100
let vcell = v(top) - v(sense)

* SECOND PERIOD
meas tran p_high find polarization when vcell=0 fall=1 from=1m to=2m
meas tran p_low find polarization when vcell=0 rise=1 from=1m to=2m
meas tran p_max max polarization from=1m to=2m
meas tran p_min min polarization from=1m to=2m
let p_mid = (p_max + p_min) / 2
meas tran vc_up find vcell when polarization=$&p_mid rise=1 from=1m to=2m
meas tran vc_down find vcell when polarization=$&p_mid fall=1 from=1m to=2m

let pr_uc_cm2 = (p_high - p_low) / 2
let vc_v = (vc_up - vc_down) / 2
let loop_offset_v = (vc_up + vc_down) / 2
print pr_uc_cm2 vc_v loop_offset_v

* LOOP FOR PLOTTING
let p_centred = polarization - p_mid
wrdata fe_loop.txt vcell p_centred
.endc
.end
