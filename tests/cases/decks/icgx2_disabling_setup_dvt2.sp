* constraint.sp ICGx2_ASAP7_75t_R/SE/ENA0/setup/capture0/10ps/5ps/2.88fF/dvt2-14.4338mV/33.775ps
* written by vestat's probes.constraint_deck; {models} and {cells} stand for the kit's models and the cell
.include "{models}"
.include "{cells}"
.options noinit method=gear klu
.temp 25

vdd vdd 0 pwl(0 0 10p 0.7)
vss vss 0 0
vclk clk 0 pwl(0.0000p 0 60.0000p 0 85.0000p 0.7 267.6000p 0.7 292.6000p 0 475.2000p 0 500.2000p 0.7 682.8000p 0.7 707.8000p 0 1254.2500p 0 1260.5000p 0.7 1467.0000p 0.7 1467.5000p 0.7)
vse se 0 pwl(0.0000p 0.7 1217.3500p 0.7 1229.8500p 0 1467.5000p 0)
vena ena 0 0

xdut vss vdd ena se clk gclk ICGx2_ASAP7_75t_R dvt2=-0.0144337567297
cload_gclk gclk 0 2.88f

.tran 1.0p 1467.5000p 0 1.0p uic

.meas tran level_before find v(gclk) at=1253.2500p
.meas tran peak max v(gclk) from=1253.2500p to=1466.5000p
.meas tran level_end find v(gclk) at=1466.5000p

.control
stop after 200000
run
set numdgt=12
let vestat_end = time[length(time)-1]
print vestat_end
quit 0
.endc
.end
