* Sawyer-Tower loop of the ferroelectric capacitor

.param area = 0.25e-12
.param csense = 10n

.model fecap_typ fecap
Vdrive drive 0 sin(0 3 1k 0 0 -90)
Rsource drive top 50
Nfe top sense fecap_typ p0=-1
Csense sense 0 {csense}
Rprobe sense 0 1G                       $ electrometer input; tau = 10 s against a 1 ms period

.option reltol=1e-4 abstol=1e-18 vntol=1e-12 chgtol=1e-20

.control
tran 100n 2m 0 1u

* charge on the sense capacitor in uC/cm^2, and the voltage across the cell
let polarization = 10n * v(sense) / 0.25e-12 * 100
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
print pr_uc_cm2
print vc_v
print loop_offset_v

* LOOP FOR PLOTTING
let p_centred = polarization - p_mid
linearize vcell p_centred
wrdata fe_loop.txt vcell p_centred
.endc
.end
