* {title}
.include "{models}"
{cells}
.options noinit method={method} klu
.temp {temperature}

{source}

{instances}

{stages}

{capture}

.tran {step} {stop} 0 {max_step} uic

{measures}

.control
stop after {stop_points}
run
set numdgt=12
let vestat_end = time[length(time)-1]
print vestat_end
quit 0
.endc
.end
