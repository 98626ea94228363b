* constraint.sp ICGx2_ASAP7_75t_R/ENA/SE0/hold/capture0/160ps/5ps/2.88fF/dvt11+14.4338mV/-54.325ps
* written by vestat's probes.constraint_deck; {models} and {cells} stand for the kit's models and the cell
.include "{models}"
.include "{cells}"
.options noinit method=gear klu
.temp 25

vdd vdd 0 pwl(0 0 10p 0.7)
vss vss 0 0
vclk clk 0 pwl(0.0000p 0 60.0000p 0 85.0000p 0.7 267.6000p 0.7 292.6000p 0 475.2000p 0 500.2000p 0.7 682.8000p 0.7 707.8000p 0 1629.2500p 0 1635.5000p 0.7 2050.0500p 0.7 2050.5500p 0.7)
vena ena 0 pwl(0.0000p 0.7 1176.1250p 0.7 1376.1250p 0 1478.0500p 0 1678.0500p 0.7 2050.5500p 0.7)
vse se 0 0

xdut vss vdd ena se clk gclk ICGx2_ASAP7_75t_R dvt11=0.0144337567297
cload_gclk gclk 0 2.88f

.tran 1.0p 2050.5500p 0 1.0p uic

.meas tran level_before find v(gclk) at=1628.2500p
.meas tran peak max v(gclk) from=1628.2500p to=2049.5500p
.meas tran level_end find v(gclk) at=2049.5500p

.control
stop after 200000
run
set numdgt=12
let vestat_end = time[length(time)-1]
print vestat_end
quit 0
.endc
.end
