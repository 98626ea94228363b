# Screened constraint sigma at the check points

Written by `vestat check screening --results reports/screening.csv` at commit 3b7fa74 with uncommitted changes on 2026-12-20 05:13 UTC. Each row solves the point, screens every device and re-solves the strong ones, and then re-solves every device. The screened sigma must lie within 2% or 0.03 ps of the full re-solve. Times in ps.

| Cell | Table | Data slew | Clock slew | Screened | Devices | Runs | Full | Devices | Runs | Error | Limit | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 160 | 320 | 9.303 | 11 | 269 | 9.292 | 24 | 320 | +0.011 | 0.186 | pass |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 160 | 320 | 9.719 | 10 | 176 | 9.719 | 24 | 204 | +0.000 | 0.194 | pass |
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 320 | 80 | 7.334 | 6 | 169 | 7.335 | 24 | 206 | -0.001 | 0.147 | pass |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 320 | 80 | 8.916 | 4 | 130 | 8.911 | 24 | 178 | +0.005 | 0.178 | pass |
| DFFHQNx1_ASAP7_75t_R | setup_rising rise_constraint | 10 | 160 | 4.709 | 6 | 198 | 4.689 | 24 | 258 | +0.020 | 0.094 | pass |
| DFFHQNx1_ASAP7_75t_R | hold_rising fall_constraint | 10 | 160 | 4.736 | 8 | 149 | 4.736 | 24 | 181 | +0.000 | 0.095 | pass |
