* {title}
.include "{models}"
.include "{cells}"
.options klu gmin={gmin} abstol={abstol}
.temp {temperature}

vdd vdd 0 {vdd}
vss vss 0 {vss}
{sources}

xdut {ports} {cell} {parameters}

vrelease release 0 1
{holders}

.control
optran 1 1 1 1n 1n 0
dc vrelease 1 0 -0.25
set numdgt=12
let last = length(v(release)) - 1
{measures}
let vestat_end = v(release)[last]
print vestat_end
quit 0
.endc
.end
