* rc step with one measure defined twice
vin in 0 pwl(0 0 100p 0 120p 0.7)
r1 in out 1k
c1 out 0 20f

.tran 1p 400p 0 1p uic

.meas tran level_high find v(out) at=390p
.meas tran level_high find v(out) at=380p

.control
stop after 200000
run
set numdgt=12
let vestat_end = time[length(time)-1]
print vestat_end
quit 0
.endc
.end
