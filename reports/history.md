# Constraints after the deck's prior clock cycles and after one more

Written by `vestat check history --results reports/history.csv` at commit 4cf41a0 on 2026-12-21 20:00 UTC from the results of `vestat mc --kind history`, which `make history-report` runs. Each row solves the point and its screened sigma once with the deck's full clock cycles before the tested edge and once with one more. The constraints must agree within 0.05 ps and the sigmas within 3% of the sigma with one more cycle. A miss that stands in `signoff/pending` is marked listed. Times in ps.

| Cell | Pin | Table | Data slew | Clock slew | Cycles | Constraint | Sigma | Runs | One more | Sigma | Runs | Error | Sigma error | Limit | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DHLx1_ASAP7_75t_R | D | setup_falling rise_constraint | 40 | 40 | 1 | -0.352 | 1.741 | 89 | -0.352 | 1.753 | 87 | +0.000 | -0.012 | 0.053 | pass |
| DHLx1_ASAP7_75t_R | D | setup_falling fall_constraint | 40 | 40 | 1 | 19.141 | 1.671 | 89 | 19.141 | 1.673 | 89 | +0.000 | -0.001 | 0.050 | pass |
| DHLx1_ASAP7_75t_R | D | hold_falling rise_constraint | 40 | 40 | 1 | 5.195 | 1.760 | 132 | 5.195 | 1.760 | 132 | +0.000 | +0.000 | 0.053 | pass |
| DHLx1_ASAP7_75t_R | D | hold_falling fall_constraint | 40 | 40 | 1 | -12.695 | 1.727 | 89 | -12.695 | 1.727 | 89 | +0.000 | +0.000 | 0.052 | pass |
| DLLx1_ASAP7_75t_R | D | setup_rising rise_constraint | 40 | 40 | 1 | 17.344 | 1.606 | 87 | 17.344 | 1.607 | 87 | +0.000 | -0.001 | 0.048 | pass |
| DLLx1_ASAP7_75t_R | D | setup_rising fall_constraint | 40 | 40 | 1 | 5.938 | 1.831 | 93 | 5.977 | 1.842 | 91 | -0.039 | -0.011 | 0.055 | pass |
| DLLx1_ASAP7_75t_R | D | hold_rising rise_constraint | 40 | 40 | 1 | -11.328 | 1.652 | 89 | -11.328 | 1.652 | 89 | +0.000 | +0.000 | 0.050 | pass |
| DLLx1_ASAP7_75t_R | D | hold_rising fall_constraint | 40 | 40 | 1 | 0.820 | 1.782 | 130 | 0.820 | 1.782 | 130 | +0.000 | -0.000 | 0.053 | pass |
| ICGx2_ASAP7_75t_R | ENA | setup_rising rise_constraint | 40 | 40 | 2 | 53.594 | 1.931 | 135 | 53.633 | 1.932 | 135 | -0.039 | -0.001 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | SE | setup_rising rise_constraint | 40 | 40 | 2 | 54.531 | 1.938 | 135 | 54.570 | 1.939 | 135 | -0.039 | -0.001 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | ENA | setup_rising fall_constraint | 40 | 40 | 2 | 38.516 | 1.901 | 333 | 38.516 | 1.909 | 336 | +0.000 | -0.008 | 0.057 | pass |
| ICGx2_ASAP7_75t_R | SE | setup_rising fall_constraint | 40 | 40 | 2 | 37.422 | 1.989 | 328 | 37.461 | 1.994 | 329 | -0.039 | -0.005 | 0.060 | pass |
| ICGx2_ASAP7_75t_R | ENA | hold_rising rise_constraint | 40 | 40 | 2 | -46.875 | 1.933 | 305 | -46.875 | 1.933 | 305 | +0.000 | +0.000 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | SE | hold_rising rise_constraint | 40 | 40 | 2 | -47.812 | 1.942 | 303 | -47.812 | 1.942 | 303 | +0.000 | +0.000 | 0.058 | pass |
| ICGx2_ASAP7_75t_R | ENA | hold_rising fall_constraint | 40 | 40 | 2 | -29.609 | 1.749 | 137 | -29.609 | 1.749 | 137 | +0.000 | +0.000 | 0.052 | pass |
| ICGx2_ASAP7_75t_R | SE | hold_rising fall_constraint | 40 | 40 | 2 | -28.398 | 1.833 | 143 | -28.398 | 1.833 | 143 | +0.000 | +0.000 | 0.055 | pass |
