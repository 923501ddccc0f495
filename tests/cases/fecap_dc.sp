* Ferroelectric capacitor holding its stated polarization from the operating point

.model fecap_typ fecap
Vzero top 0 0
Nup top 0 fecap_typ p0=1
Ndown top 0 fecap_typ p0=-1

.control
op
let p_up_op = nup#p
let p_down_op = ndown#p
print p_up_op p_down_op

tran 1n 100n
meas tran p_up_end find nup#p at=100n
meas tran p_down_end find ndown#p at=100n
.endc
.end
