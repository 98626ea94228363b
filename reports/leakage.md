# Leakage at each state's DC operating point

Written by `vestat leakage --cells cells/comb_r.txt cells/seq_r.txt --rewrite lib --out reports/leakage.csv --report reports/leakage.md` at commit f10d661 on 2026-12-21 03:19 UTC. Each state is held at its levels, released to its DC operating point and simulated once with VSS and once with VDD as ground. The figure is the current that VDD and the high inputs deliver, read with VDD as ground, times the supply. The current that VSS and the low inputs return, read with VSS as ground, must agree with it within 1%. Leakage in pW, currents in pA.

| Cell | State | Route | Leakage | Delivered | Returned | Balance |
|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | !A | storage | 35.41 | 50.579 | 50.579 | -0.00% |
| INVx1_ASAP7_75t_R | A | storage | 38.80 | 55.422 | 55.422 | +0.00% |
| NAND2xp5_ASAP7_75t_R | !A & !B | storage | 21.84 | 31.205 | 31.096 | +0.35% |
| NAND2xp5_ASAP7_75t_R | !A & B | storage | 32.81 | 46.877 | 46.874 | +0.01% |
| NAND2xp5_ASAP7_75t_R | A & !B | storage | 36.40 | 52.002 | 52.002 | +0.00% |
| NAND2xp5_ASAP7_75t_R | A & B | storage | 52.50 | 74.999 | 74.999 | -0.00% |
| BUFx2_ASAP7_75t_R | !A | storage | 101.20 | 144.565 | 144.565 | +0.00% |
| BUFx2_ASAP7_75t_R | A | storage | 96.67 | 138.107 | 138.107 | +0.00% |
| DFFHQNx1_ASAP7_75t_R | !CLK & !D & !QN | storage | 190.15 | 271.641 | 271.593 | +0.02% |
| DFFHQNx1_ASAP7_75t_R | !CLK & !D & QN | storage | 163.18 | 233.118 | 233.070 | +0.02% |
| DFFHQNx1_ASAP7_75t_R | !CLK & D & !QN | storage | 176.02 | 251.455 | 251.352 | +0.04% |
| DFFHQNx1_ASAP7_75t_R | !CLK & D & QN | storage | 188.47 | 269.248 | 269.163 | +0.03% |
| DFFHQNx1_ASAP7_75t_R | CLK & !D & !QN | storage | 171.27 | 244.671 | 244.786 | -0.05% |
| DFFHQNx1_ASAP7_75t_R | CLK & !D & QN | storage | 146.99 | 209.989 | 210.196 | -0.10% |
| DFFHQNx1_ASAP7_75t_R | CLK & D & !QN | storage | 146.13 | 208.760 | 209.031 | -0.13% |
| DFFHQNx1_ASAP7_75t_R | CLK & D & QN | storage | 161.55 | 230.788 | 230.828 | -0.02% |
| DFFLQNx2_ASAP7_75t_R | !CLK & !D & !QN | storage | 210.12 | 300.177 | 300.206 | -0.01% |
| DFFLQNx2_ASAP7_75t_R | !CLK & !D & QN | storage | 182.43 | 260.618 | 260.692 | -0.03% |
| DFFLQNx2_ASAP7_75t_R | !CLK & D & !QN | storage | 184.92 | 264.170 | 264.426 | -0.10% |
| DFFLQNx2_ASAP7_75t_R | !CLK & D & QN | storage | 196.96 | 281.377 | 281.329 | +0.02% |
| DFFLQNx2_ASAP7_75t_R | CLK & !D & !QN | storage | 228.97 | 327.104 | 327.019 | +0.03% |
| DFFLQNx2_ASAP7_75t_R | CLK & !D & QN | storage | 198.53 | 283.619 | 283.645 | -0.01% |
| DFFLQNx2_ASAP7_75t_R | CLK & D & !QN | storage | 214.81 | 306.873 | 306.777 | +0.03% |
| DFFLQNx2_ASAP7_75t_R | CLK & D & QN | storage | 223.88 | 319.827 | 319.634 | +0.06% |
| DHLx1_ASAP7_75t_R | !CLK & !D & !Q | storage | 133.96 | 191.377 | 191.362 | +0.01% |
| DHLx1_ASAP7_75t_R | !CLK & !D & Q | storage | 147.67 | 210.955 | 210.947 | +0.00% |
| DHLx1_ASAP7_75t_R | !CLK & D & !Q | storage | 148.43 | 212.049 | 212.036 | +0.01% |
| DHLx1_ASAP7_75t_R | !CLK & D & Q | storage | 122.54 | 175.054 | 175.161 | -0.06% |
| DHLx1_ASAP7_75t_R | CLK & !D & !Q | storage | 141.89 | 202.706 | 202.645 | +0.03% |
| DHLx1_ASAP7_75t_R | CLK & D & Q | storage | 139.61 | 199.449 | 199.337 | +0.06% |
| DLLx1_ASAP7_75t_R | !CLK & !D & !Q | storage | 141.90 | 202.721 | 202.646 | +0.04% |
| DLLx1_ASAP7_75t_R | !CLK & D & Q | storage | 139.62 | 199.452 | 199.397 | +0.03% |
| DLLx1_ASAP7_75t_R | CLK & !D & !Q | storage | 133.93 | 191.328 | 191.360 | -0.02% |
| DLLx1_ASAP7_75t_R | CLK & !D & Q | storage | 147.67 | 210.952 | 210.949 | +0.00% |
| DLLx1_ASAP7_75t_R | CLK & D & !Q | storage | 148.43 | 212.041 | 212.042 | -0.00% |
| DLLx1_ASAP7_75t_R | CLK & D & Q | storage | 122.54 | 175.054 | 175.134 | -0.05% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & !SE & !SI & !QN | storage | 222.20 | 317.423 | 317.363 | +0.02% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & !SE & !SI & QN | storage | 195.27 | 278.951 | 278.834 | +0.04% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & !SE & SI & !QN | storage | 233.66 | 333.797 | 333.709 | +0.03% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & !SE & SI & QN | storage | 206.63 | 295.190 | 295.167 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & SE & !SI & !QN | storage | 223.29 | 318.980 | 318.956 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & SE & !SI & QN | storage | 196.36 | 280.512 | 280.431 | +0.03% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & SE & SI & !QN | storage | 226.18 | 323.109 | 323.092 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & !D & SE & SI & QN | storage | 238.64 | 340.911 | 340.762 | +0.04% |
| SDFHx1_ASAP7_75t_R | !CLK & D & !SE & !SI & !QN | storage | 223.33 | 319.039 | 318.960 | +0.02% |
| SDFHx1_ASAP7_75t_R | !CLK & D & !SE & !SI & QN | storage | 235.80 | 336.852 | 336.823 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & D & !SE & SI & !QN | storage | 223.98 | 319.968 | 319.928 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & D & !SE & SI & QN | storage | 236.43 | 337.763 | 337.732 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & D & SE & !SI & !QN | storage | 234.82 | 335.461 | 335.329 | +0.04% |
| SDFHx1_ASAP7_75t_R | !CLK & D & SE & !SI & QN | storage | 207.75 | 296.780 | 296.798 | -0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & D & SE & SI & !QN | storage | 226.84 | 324.062 | 324.016 | +0.01% |
| SDFHx1_ASAP7_75t_R | !CLK & D & SE & SI & QN | storage | 239.31 | 341.868 | 341.721 | +0.04% |
| SDFHx1_ASAP7_75t_R | CLK & !D & !SE & !SI & !QN | storage | 185.26 | 264.660 | 264.686 | -0.01% |
| SDFHx1_ASAP7_75t_R | CLK & !D & !SE & !SI & QN | storage | 163.06 | 232.946 | 233.037 | -0.04% |
| SDFHx1_ASAP7_75t_R | CLK & !D & !SE & SI & !QN | storage | 185.87 | 265.528 | 265.634 | -0.04% |
| SDFHx1_ASAP7_75t_R | CLK & !D & !SE & SI & QN | storage | 164.65 | 235.209 | 235.354 | -0.06% |
| SDFHx1_ASAP7_75t_R | CLK & !D & SE & !SI & !QN | storage | 186.34 | 266.197 | 266.297 | -0.04% |
| SDFHx1_ASAP7_75t_R | CLK & !D & SE & !SI & QN | storage | 164.21 | 234.583 | 234.697 | -0.05% |
| SDFHx1_ASAP7_75t_R | CLK & !D & SE & SI & !QN | storage | 167.41 | 239.156 | 239.215 | -0.02% |
| SDFHx1_ASAP7_75t_R | CLK & !D & SE & SI & QN | storage | 176.62 | 252.313 | 252.267 | +0.02% |
| SDFHx1_ASAP7_75t_R | CLK & D & !SE & !SI & !QN | storage | 165.84 | 236.920 | 236.859 | +0.03% |
| SDFHx1_ASAP7_75t_R | CLK & D & !SE & !SI & QN | storage | 175.49 | 250.706 | 250.716 | -0.00% |
| SDFHx1_ASAP7_75t_R | CLK & D & !SE & SI & !QN | storage | 166.74 | 238.200 | 238.222 | -0.01% |
| SDFHx1_ASAP7_75t_R | CLK & D & !SE & SI & QN | storage | 176.16 | 251.658 | 251.620 | +0.01% |
| SDFHx1_ASAP7_75t_R | CLK & D & SE & !SI & !QN | storage | 187.02 | 267.177 | 267.250 | -0.03% |
| SDFHx1_ASAP7_75t_R | CLK & D & SE & !SI & QN | storage | 165.71 | 236.723 | 236.883 | -0.07% |
| SDFHx1_ASAP7_75t_R | CLK & D & SE & SI & !QN | storage | 168.13 | 240.180 | 240.162 | +0.01% |
| SDFHx1_ASAP7_75t_R | CLK & D & SE & SI & QN | storage | 177.29 | 253.266 | 253.331 | -0.03% |
| ICGx2_ASAP7_75t_R | !CLK & !ENA & !SE & !GCLK | storage | 258.52 | 369.317 | 369.079 | +0.06% |
| ICGx2_ASAP7_75t_R | !CLK & !ENA & SE & !GCLK | storage | 264.34 | 377.623 | 377.643 | -0.01% |
| ICGx2_ASAP7_75t_R | !CLK & ENA & !SE & !GCLK | storage | 265.51 | 379.303 | 379.394 | -0.02% |
| ICGx2_ASAP7_75t_R | !CLK & ENA & SE & !GCLK | storage | 248.78 | 355.405 | 355.328 | +0.02% |
| ICGx2_ASAP7_75t_R | CLK & !ENA & !SE & !GCLK | storage | 266.88 | 381.257 | 381.162 | +0.03% |
| ICGx2_ASAP7_75t_R | CLK & !ENA & !SE & GCLK | storage | 321.98 | 459.966 | 459.964 | +0.00% |
| ICGx2_ASAP7_75t_R | CLK & !ENA & SE & !GCLK | storage | 269.78 | 385.397 | 385.371 | +0.01% |
| ICGx2_ASAP7_75t_R | CLK & !ENA & SE & GCLK | storage | 285.22 | 407.451 | 407.507 | -0.01% |
| ICGx2_ASAP7_75t_R | CLK & ENA & !SE & !GCLK | storage | 270.99 | 387.122 | 387.124 | -0.00% |
| ICGx2_ASAP7_75t_R | CLK & ENA & !SE & GCLK | storage | 286.46 | 409.222 | 409.262 | -0.01% |
| ICGx2_ASAP7_75t_R | CLK & ENA & SE & !GCLK | storage | 254.24 | 363.194 | 363.137 | +0.02% |
| ICGx2_ASAP7_75t_R | CLK & ENA & SE & GCLK | storage | 269.71 | 385.305 | 385.248 | +0.02% |

| Cell | States | ngspice CPU (s) |
|---|---|---|
| INVx1_ASAP7_75t_R | 2 | 0.1 |
| NAND2xp5_ASAP7_75t_R | 4 | 0.1 |
| BUFx2_ASAP7_75t_R | 2 | 0.1 |
| DFFHQNx1_ASAP7_75t_R | 8 | 1.2 |
| DFFLQNx2_ASAP7_75t_R | 8 | 1.2 |
| DHLx1_ASAP7_75t_R | 6 | 0.8 |
| DLLx1_ASAP7_75t_R | 6 | 0.7 |
| SDFHx1_ASAP7_75t_R | 32 | 6.7 |
| ICGx2_ASAP7_75t_R | 12 | 1.7 |
