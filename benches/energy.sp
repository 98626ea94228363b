* {title}
.include "{header}"
.include "{netlist}"
.options noinit method=gear klu

vdd vdd 0 pwl(0 0 {power_up} {supply})
vss vss 0 0
{sources}

xdut {ports} {cell}
cload {output} 0 {load}

.tran 1p {stop} 0 1p uic

.meas tran before avg v({output}) from={before} to={start}
.meas tran after avg v({output}) from={tail} to={stop}
.meas tran supply integ i(vdd) from={start} to={stop}
.meas tran current avg i(vdd) from={tail} to={stop}

.control
run
set numdgt=12
let vestat_end = time[length(time)-1]
print vestat_end
quit 0
.endc
.end
