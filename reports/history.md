# Constraints after the deck's prior clock cycles and after one more

Written by `vestat check history --results reports/history.csv` at commit 2caa9cb on 2026-12-21 05:00 UTC from the results of `vestat mc --kind history`, which `make history-report` runs. Each row solves the point and its screened sigma once with the deck's full clock cycles before the tested edge and once with one more. The constraints must agree within 0.05 ps and the sigmas within 3% of the sigma with one more cycle. A miss that stands in `signoff/pending` is marked listed. Times in ps.

| Cell | Pin | Table | Data slew | Clock slew | Cycles | Constraint | Sigma | Runs | One more | Sigma | Runs | Error | Sigma error | Limit | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ICGx2_ASAP7_75t_R | ENA | setup_rising rise_constraint | 40 | 40 | 2 | 53.594 | 1.931 | 135 | 53.633 | 1.932 | 135 | -0.039 | -0.001 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | SE | setup_rising rise_constraint | 40 | 40 | 2 | 54.531 | 1.938 | 135 | 54.570 | 1.939 | 135 | -0.039 | -0.001 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | ENA | setup_rising fall_constraint | 40 | 40 | 2 | 38.516 | 2.041 | 524 | 38.516 | 1.912 | 620 | +0.000 | +0.129 | 0.057 | listed miss |
| ICGx2_ASAP7_75t_R | SE | setup_rising fall_constraint | 40 | 40 | 2 | 37.422 | 1.969 | 562 | 37.461 | 2.789 | 526 | -0.039 | -0.820 | 0.084 | listed miss |
| ICGx2_ASAP7_75t_R | ENA | hold_rising rise_constraint | 40 | 40 | 2 | -46.875 | 1.937 | 606 | -46.875 | 1.937 | 606 | +0.000 | -0.000 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | SE | hold_rising rise_constraint | 40 | 40 | 2 | -47.812 | 2.020 | 484 | -47.812 | 2.021 | 484 | +0.000 | -0.001 | 0.061 | pass |
| ICGx2_ASAP7_75t_R | ENA | hold_rising fall_constraint | 40 | 40 | 2 | -29.609 | 1.749 | 137 | -29.609 | 1.749 | 137 | +0.000 | +0.000 | 0.052 | pass |
| ICGx2_ASAP7_75t_R | SE | hold_rising fall_constraint | 40 | 40 | 2 | -28.398 | 1.833 | 143 | -28.398 | 1.833 | 143 | +0.000 | +0.000 | 0.055 | pass |
