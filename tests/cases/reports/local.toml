[kit]
library = "vestat_report_case"

[variation]
vth_sigma_one_fin_mv = 25.0

[simulation]
method = "gear"

[montecarlo]
samples = 500
seed = 1729
bootstrap_resamples = 2000
bootstrap_seed = 4242
bound_pct = 10.0
bound_ps = 0.3
constraint_bound_ps = 0.3

[paths]
samples = 200
seed = 2718
bound_pct = 20.0
bound_ps = 0.6
mean_pct = 10.0
reading_pct = 1.0
