# Internal energy against direct runs

Written by `vestat bench --bench benches/power.toml --lib lib/merged/vestat_asap7_RVT_TT.lib --sweep --report reports/power.md` at commit 44f74fd on 2026-12-22 18:02 UTC. The points are eight of each table, its corners, its middle and three points off the grid in both axes, and then the bench's own points. Each point walks its cell through the sequence of `benches/power.toml` to the table's output edge, each step in a window of its ramp plus 600 ps and 120 ps/fF, the last at the point's slew. The measured energy is the supply's charge over the last window times the supply, less the window's leakage, read as the supply current over its last 20 ps, and, for a rising output, less the load's C V squared. The library's figure is its `internal_power` table at the point, interpolated between grid points. Energies in fJ, slews in ps and loads in fF.

| Cell | Related pin | Table | Slew | Load | Grid | Measured | Library | Error |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | rise_power | 5 | 0.72 | on | 0.2354 | 0.2352 | 0.09% |
| INVx1_ASAP7_75t_R | A | rise_power | 5 | 46.08 | on | 0.2536 | 0.2534 | 0.07% |
| INVx1_ASAP7_75t_R | A | rise_power | 320 | 0.72 | on | 0.3575 | 0.3575 | 0.02% |
| INVx1_ASAP7_75t_R | A | rise_power | 320 | 46.08 | on | 0.2596 | 0.2596 | 0.01% |
| INVx1_ASAP7_75t_R | A | rise_power | 40 | 5.76 | on | 0.2418 | 0.2418 | 0.01% |
| INVx1_ASAP7_75t_R | A | rise_power | 7.071 | 1.018 | off | 0.2366 | 0.2362 | 0.18% |
| INVx1_ASAP7_75t_R | A | rise_power | 56.57 | 8.146 | off | 0.2430 | 0.2433 | 0.12% |
| INVx1_ASAP7_75t_R | A | rise_power | 226.3 | 32.58 | off | 0.2538 | 0.2560 | 0.88% |
| INVx1_ASAP7_75t_R | A | fall_power | 5 | 0.72 | on | -0.0477 | -0.0471 | 1.14% |
| INVx1_ASAP7_75t_R | A | fall_power | 5 | 46.08 | on | -0.0332 | -0.0332 | 0.00% |
| INVx1_ASAP7_75t_R | A | fall_power | 320 | 0.72 | on | 0.0511 | 0.0512 | 0.09% |
| INVx1_ASAP7_75t_R | A | fall_power | 320 | 46.08 | on | -0.0331 | -0.0331 | 0.01% |
| INVx1_ASAP7_75t_R | A | fall_power | 40 | 5.76 | on | -0.0475 | -0.0475 | 0.00% |
| INVx1_ASAP7_75t_R | A | fall_power | 7.071 | 1.018 | off | -0.0477 | -0.0480 | 0.69% |
| INVx1_ASAP7_75t_R | A | fall_power | 56.57 | 8.146 | off | -0.0467 | -0.0467 | 0.04% |
| INVx1_ASAP7_75t_R | A | fall_power | 226.3 | 32.58 | off | -0.0380 | -0.0365 | 4.01% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 5 | 0.72 | on | 0.2722 | 0.2706 | 0.58% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 5 | 46.08 | on | 0.2812 | 0.2792 | 0.74% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 320 | 0.72 | on | 0.3561 | 0.3539 | 0.62% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 320 | 46.08 | on | 0.2884 | 0.2865 | 0.67% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 40 | 5.76 | on | 0.2754 | 0.2737 | 0.60% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 7.071 | 1.018 | off | 0.2726 | 0.2708 | 0.64% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 56.57 | 8.146 | off | 0.2763 | 0.2746 | 0.61% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 226.3 | 32.58 | off | 0.2844 | 0.2837 | 0.26% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 5 | 0.72 | on | -0.0265 | -0.0261 | 1.49% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 5 | 46.08 | on | -0.0220 | -0.0220 | 0.00% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 320 | 0.72 | on | 0.0275 | 0.0284 | 3.25% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 320 | 46.08 | on | -0.0199 | -0.0198 | 0.60% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 40 | 5.76 | on | -0.0270 | -0.0269 | 0.13% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 7.071 | 1.018 | off | -0.0265 | -0.0267 | 0.63% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 56.57 | 8.146 | off | -0.0267 | -0.0268 | 0.11% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 226.3 | 32.58 | off | -0.0226 | -0.0217 | 4.00% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 5 | 0.72 | on | 0.2306 | 0.2304 | 0.07% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 5 | 46.08 | on | 0.2467 | 0.2465 | 0.09% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 320 | 0.72 | on | 0.3006 | 0.3006 | 0.01% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 320 | 46.08 | on | 0.2450 | 0.2450 | 0.02% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 40 | 5.76 | on | 0.2344 | 0.2343 | 0.00% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 7.071 | 1.018 | off | 0.2312 | 0.2306 | 0.27% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 56.57 | 8.146 | off | 0.2351 | 0.2348 | 0.12% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 226.3 | 32.58 | off | 0.2416 | 0.2424 | 0.35% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 5 | 0.72 | on | -0.0309 | -0.0305 | 1.33% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 5 | 46.08 | on | -0.0221 | -0.0221 | 0.00% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 320 | 0.72 | on | 0.0301 | 0.0301 | 0.07% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 320 | 46.08 | on | -0.0230 | -0.0230 | 0.03% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 40 | 5.76 | on | -0.0311 | -0.0311 | 0.00% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 7.071 | 1.018 | off | -0.0310 | -0.0313 | 1.05% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 56.57 | 8.146 | off | -0.0307 | -0.0309 | 0.62% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 226.3 | 32.58 | off | -0.0258 | -0.0250 | 2.90% |
| BUFx2_ASAP7_75t_R | A | rise_power | 5 | 0.72 | on | 0.3323 | 0.3328 | 0.14% |
| BUFx2_ASAP7_75t_R | A | rise_power | 5 | 46.08 | on | 0.3944 | 0.3944 | 0.00% |
| BUFx2_ASAP7_75t_R | A | rise_power | 320 | 0.72 | on | 0.3915 | 0.3916 | 0.03% |
| BUFx2_ASAP7_75t_R | A | rise_power | 320 | 46.08 | on | 0.4207 | 0.4209 | 0.04% |
| BUFx2_ASAP7_75t_R | A | rise_power | 40 | 5.76 | on | 0.3432 | 0.3432 | 0.00% |
| BUFx2_ASAP7_75t_R | A | rise_power | 7.071 | 1.018 | off | 0.3359 | 0.3359 | 0.01% |
| BUFx2_ASAP7_75t_R | A | rise_power | 56.57 | 8.146 | off | 0.3468 | 0.3466 | 0.05% |
| BUFx2_ASAP7_75t_R | A | rise_power | 226.3 | 32.58 | off | 0.3912 | 0.3919 | 0.18% |
| BUFx2_ASAP7_75t_R | A | fall_power | 5 | 0.72 | on | 0.6451 | 0.6448 | 0.05% |
| BUFx2_ASAP7_75t_R | A | fall_power | 5 | 46.08 | on | 0.7022 | 0.7020 | 0.04% |
| BUFx2_ASAP7_75t_R | A | fall_power | 320 | 0.72 | on | 0.7257 | 0.7258 | 0.01% |
| BUFx2_ASAP7_75t_R | A | fall_power | 320 | 46.08 | on | 0.7469 | 0.7470 | 0.01% |
| BUFx2_ASAP7_75t_R | A | fall_power | 40 | 5.76 | on | 0.6604 | 0.6604 | 0.00% |
| BUFx2_ASAP7_75t_R | A | fall_power | 7.071 | 1.018 | off | 0.6490 | 0.6485 | 0.09% |
| BUFx2_ASAP7_75t_R | A | fall_power | 56.57 | 8.146 | off | 0.6640 | 0.6639 | 0.01% |
| BUFx2_ASAP7_75t_R | A | fall_power | 226.3 | 32.58 | off | 0.7148 | 0.7152 | 0.05% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 5 | 0.72 | on | 1.0055 | 1.0037 | 0.17% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 5 | 46.08 | on | 1.0397 | 1.0366 | 0.30% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 320 | 0.72 | on | 1.0525 | 1.0521 | 0.04% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 320 | 46.08 | on | 1.0850 | 1.0842 | 0.08% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 40 | 5.76 | on | 0.9987 | 0.9970 | 0.18% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 7.071 | 1.018 | off | 1.0043 | 1.0027 | 0.16% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 56.57 | 8.146 | off | 1.0017 | 1.0007 | 0.10% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 226.3 | 32.58 | off | 1.0523 | 1.0519 | 0.04% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 5 | 0.72 | on | 0.9604 | 0.9595 | 0.09% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 5 | 46.08 | on | 0.9887 | 0.9884 | 0.04% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 320 | 0.72 | on | 0.9857 | 0.9844 | 0.13% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 320 | 46.08 | on | 1.0140 | 1.0138 | 0.02% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 40 | 5.76 | on | 0.9535 | 0.9526 | 0.10% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 7.071 | 1.018 | off | 0.9598 | 0.9589 | 0.10% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 56.57 | 8.146 | off | 0.9534 | 0.9533 | 0.01% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 226.3 | 32.58 | off | 0.9862 | 0.9874 | 0.12% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 5 | 0.72 | on | 1.3308 | 1.3289 | 0.14% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 5 | 46.08 | on | 1.3767 | 1.3736 | 0.23% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 320 | 0.72 | on | 1.3785 | 1.3781 | 0.03% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 320 | 46.08 | on | 1.4168 | 1.4160 | 0.06% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 40 | 5.76 | on | 1.3206 | 1.3187 | 0.14% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 7.071 | 1.018 | off | 1.3264 | 1.3255 | 0.06% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 56.57 | 8.146 | off | 1.3258 | 1.3241 | 0.13% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 226.3 | 32.58 | off | 1.3831 | 1.3821 | 0.07% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 5 | 0.72 | on | 1.4647 | 1.4627 | 0.14% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 5 | 46.08 | on | 1.4720 | 1.4715 | 0.03% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 320 | 0.72 | on | 1.5280 | 1.5266 | 0.09% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 320 | 46.08 | on | 1.5345 | 1.5345 | 0.00% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 40 | 5.76 | on | 1.4276 | 1.4264 | 0.09% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 7.071 | 1.018 | off | 1.4542 | 1.4544 | 0.02% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 56.57 | 8.146 | off | 1.4329 | 1.4322 | 0.05% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 226.3 | 32.58 | off | 1.4981 | 1.4977 | 0.02% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 5 | 0.72 | on | 0.8536 | 0.8534 | 0.03% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 5 | 46.08 | on | 0.8841 | 0.8818 | 0.27% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 320 | 0.72 | on | 0.9144 | 0.9136 | 0.09% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 320 | 46.08 | on | 0.9457 | 0.9422 | 0.38% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 40 | 5.76 | on | 0.8541 | 0.8530 | 0.14% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 7.071 | 1.018 | off | 0.8542 | 0.8533 | 0.11% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 56.57 | 8.146 | off | 0.8585 | 0.8569 | 0.18% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 226.3 | 32.58 | off | 0.9125 | 0.9101 | 0.26% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 5 | 0.72 | on | 0.9350 | 0.9309 | 0.44% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 5 | 46.08 | on | 0.9712 | 0.9671 | 0.43% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 320 | 0.72 | on | 0.9600 | 0.9566 | 0.35% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 320 | 46.08 | on | 0.9988 | 0.9957 | 0.32% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 40 | 5.76 | on | 0.9325 | 0.9282 | 0.46% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 7.071 | 1.018 | off | 0.9368 | 0.9322 | 0.48% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 56.57 | 8.146 | off | 0.9328 | 0.9288 | 0.43% |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 226.3 | 32.58 | off | 0.9683 | 0.9664 | 0.19% |
| DHLx1_ASAP7_75t_R | D | rise_power | 5 | 0.72 | on | 0.4854 | 0.4852 | 0.05% |
| DHLx1_ASAP7_75t_R | D | rise_power | 5 | 46.08 | on | 0.5178 | 0.5166 | 0.24% |
| DHLx1_ASAP7_75t_R | D | rise_power | 320 | 0.72 | on | 0.5444 | 0.5454 | 0.18% |
| DHLx1_ASAP7_75t_R | D | rise_power | 320 | 46.08 | on | 0.5698 | 0.5700 | 0.04% |
| DHLx1_ASAP7_75t_R | D | rise_power | 40 | 5.76 | on | 0.4987 | 0.4976 | 0.22% |
| DHLx1_ASAP7_75t_R | D | rise_power | 7.071 | 1.018 | off | 0.4889 | 0.4878 | 0.22% |
| DHLx1_ASAP7_75t_R | D | rise_power | 56.57 | 8.146 | off | 0.5002 | 0.4991 | 0.22% |
| DHLx1_ASAP7_75t_R | D | rise_power | 226.3 | 32.58 | off | 0.5366 | 0.5390 | 0.45% |
| DHLx1_ASAP7_75t_R | D | fall_power | 5 | 0.72 | on | 0.6939 | 0.6851 | 1.28% |
| DHLx1_ASAP7_75t_R | D | fall_power | 5 | 46.08 | on | 0.7338 | 0.7258 | 1.08% |
| DHLx1_ASAP7_75t_R | D | fall_power | 320 | 0.72 | on | 0.7701 | 0.7624 | 1.00% |
| DHLx1_ASAP7_75t_R | D | fall_power | 320 | 46.08 | on | 0.8054 | 0.7986 | 0.84% |
| DHLx1_ASAP7_75t_R | D | fall_power | 40 | 5.76 | on | 0.7111 | 0.7021 | 1.27% |
| DHLx1_ASAP7_75t_R | D | fall_power | 7.071 | 1.018 | off | 0.6996 | 0.6890 | 1.51% |
| DHLx1_ASAP7_75t_R | D | fall_power | 56.57 | 8.146 | off | 0.7137 | 0.7048 | 1.24% |
| DHLx1_ASAP7_75t_R | D | fall_power | 226.3 | 32.58 | off | 0.7645 | 0.7593 | 0.68% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 5 | 0.72 | on | 1.0649 | 1.0640 | 0.08% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 5 | 46.08 | on | 1.0939 | 1.0924 | 0.14% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 320 | 0.72 | on | 1.1039 | 1.1034 | 0.05% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 320 | 46.08 | on | 1.1387 | 1.1371 | 0.14% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 40 | 5.76 | on | 1.0636 | 1.0627 | 0.08% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 7.071 | 1.018 | off | 1.0663 | 1.0652 | 0.10% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 56.57 | 8.146 | off | 1.0637 | 1.0632 | 0.05% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 226.3 | 32.58 | off | 1.1052 | 1.1052 | 0.00% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 5 | 0.72 | on | 1.2044 | 1.2002 | 0.35% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 5 | 46.08 | on | 1.2407 | 1.2353 | 0.43% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 320 | 0.72 | on | 1.2578 | 1.2541 | 0.29% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 320 | 46.08 | on | 1.2960 | 1.2899 | 0.47% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 40 | 5.76 | on | 1.2077 | 1.2032 | 0.37% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 7.071 | 1.018 | off | 1.2051 | 1.2007 | 0.37% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 56.57 | 8.146 | off | 1.2101 | 1.2068 | 0.27% |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 226.3 | 32.58 | off | 1.2624 | 1.2577 | 0.37% |
| DLLx1_ASAP7_75t_R | D | rise_power | 5 | 0.72 | on | 0.4915 | 0.4910 | 0.10% |
| DLLx1_ASAP7_75t_R | D | rise_power | 5 | 46.08 | on | 0.5246 | 0.5233 | 0.25% |
| DLLx1_ASAP7_75t_R | D | rise_power | 320 | 0.72 | on | 0.5499 | 0.5508 | 0.17% |
| DLLx1_ASAP7_75t_R | D | rise_power | 320 | 46.08 | on | 0.5758 | 0.5760 | 0.04% |
| DLLx1_ASAP7_75t_R | D | rise_power | 40 | 5.76 | on | 0.5046 | 0.5035 | 0.23% |
| DLLx1_ASAP7_75t_R | D | rise_power | 7.071 | 1.018 | off | 0.4948 | 0.4935 | 0.26% |
| DLLx1_ASAP7_75t_R | D | rise_power | 56.57 | 8.146 | off | 0.5061 | 0.5050 | 0.22% |
| DLLx1_ASAP7_75t_R | D | rise_power | 226.3 | 32.58 | off | 0.5426 | 0.5450 | 0.44% |
| DLLx1_ASAP7_75t_R | D | fall_power | 5 | 0.72 | on | 0.6941 | 0.6838 | 1.48% |
| DLLx1_ASAP7_75t_R | D | fall_power | 5 | 46.08 | on | 0.7340 | 0.7246 | 1.27% |
| DLLx1_ASAP7_75t_R | D | fall_power | 320 | 0.72 | on | 0.7695 | 0.7603 | 1.19% |
| DLLx1_ASAP7_75t_R | D | fall_power | 320 | 46.08 | on | 0.8050 | 0.7968 | 1.01% |
| DLLx1_ASAP7_75t_R | D | fall_power | 40 | 5.76 | on | 0.7110 | 0.7006 | 1.47% |
| DLLx1_ASAP7_75t_R | D | fall_power | 7.071 | 1.018 | off | 0.6997 | 0.6877 | 1.72% |
| DLLx1_ASAP7_75t_R | D | fall_power | 56.57 | 8.146 | off | 0.7135 | 0.7032 | 1.45% |
| DLLx1_ASAP7_75t_R | D | fall_power | 226.3 | 32.58 | off | 0.7641 | 0.7575 | 0.87% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 5 | 0.72 | on | 0.2332 | 0.2318 | 0.61% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 5 | 46.08 | on | 0.2904 | 0.2893 | 0.37% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 320 | 0.72 | on | 0.5106 | 0.5078 | 0.55% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 320 | 46.08 | on | 0.5541 | 0.5530 | 0.19% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 40 | 5.76 | on | 0.2225 | 0.2204 | 0.93% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 7.071 | 1.018 | off | 0.2310 | 0.2293 | 0.75% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 56.57 | 8.146 | off | 0.2353 | 0.2346 | 0.28% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 226.3 | 32.58 | off | 0.4304 | 0.4313 | 0.21% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 5 | 0.72 | on | 1.2583 | 1.2576 | 0.05% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 5 | 46.08 | on | 1.3066 | 1.3059 | 0.05% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 320 | 0.72 | on | 1.5647 | 1.5641 | 0.04% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 320 | 46.08 | on | 1.6085 | 1.6084 | 0.01% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 40 | 5.76 | on | 1.2518 | 1.2517 | 0.01% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 7.071 | 1.018 | off | 1.2541 | 1.2549 | 0.06% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 56.57 | 8.146 | off | 1.2659 | 1.2675 | 0.12% |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 226.3 | 32.58 | off | 1.4788 | 1.4801 | 0.09% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 20 | 46.08 | on | 0.2840 | 0.2821 | 0.69% |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 226.3 | 32.58 | off | 0.2416 | 0.2424 | 0.36% |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 56.57 | 8.146 | off | 0.2763 | 0.2746 | 0.61% |
| INVx1_ASAP7_75t_R | A | rise_power | 20 | 46.08 | on | 0.2577 | 0.2577 | 0.01% |
| BUFx2_ASAP7_75t_R | A | rise_power | 20 | 46.08 | on | 0.3841 | 0.3841 | 0.00% |
| DHLx1_ASAP7_75t_R | D | rise_power | 20 | 46.08 | on | 0.5151 | 0.5138 | 0.25% |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 20 | 46.08 | on | 0.8714 | 0.8691 | 0.27% |
| DLLx1_ASAP7_75t_R | D | rise_power | 20 | 46.08 | on | 0.5212 | 0.5199 | 0.25% |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 20 | 46.08 | on | 1.0785 | 1.0770 | 0.14% |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 20 | 46.08 | on | 1.0241 | 1.0212 | 0.29% |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 20 | 0.72 | on | 0.9469 | 0.9457 | 0.13% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 20 | 0.72 | on | 1.4541 | 1.4522 | 0.12% |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 20 | 0.72 | on | 1.3209 | 1.3192 | 0.13% |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 20 | 2.88 | on | 1.4296 | 1.4282 | 0.10% |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 20 | 46.08 | on | 0.2540 | 0.2529 | 0.43% |
| INVx1_ASAP7_75t_R | A | fall_power | 320 | 8.146 | off | -0.0152 | -0.0131 | 13.88% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 320 | 8.146 | off | -0.0108 | -0.0094 | 13.33% |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 320 | 5.76 | on | -0.0068 | -0.0064 | 6.51% |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 226.3 | 8.146 | off | -0.0275 | -0.0249 | 9.39% |

| Cell | Related pin | Table | Points | Worst error | At slew, load |
|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A | rise_power | 9 | 0.88% | 226.3, 32.58 |
| INVx1_ASAP7_75t_R | A | fall_power | 9 | 13.88% | 320, 8.146 |
| NAND2xp5_ASAP7_75t_R | A | rise_power | 10 | 0.74% | 5, 46.08 |
| NAND2xp5_ASAP7_75t_R | A | fall_power | 10 | 13.33% | 320, 8.146 |
| NAND2xp5_ASAP7_75t_R | B | rise_power | 9 | 0.36% | 226.3, 32.58 |
| NAND2xp5_ASAP7_75t_R | B | fall_power | 9 | 9.39% | 226.3, 8.146 |
| BUFx2_ASAP7_75t_R | A | rise_power | 9 | 0.18% | 226.3, 32.58 |
| BUFx2_ASAP7_75t_R | A | fall_power | 8 | 0.09% | 7.071, 1.018 |
| DFFHQNx1_ASAP7_75t_R | CLK | rise_power | 9 | 0.30% | 5, 46.08 |
| DFFHQNx1_ASAP7_75t_R | CLK | fall_power | 9 | 0.13% | 20, 0.72 |
| DFFLQNx2_ASAP7_75t_R | CLK | rise_power | 9 | 0.23% | 5, 46.08 |
| DFFLQNx2_ASAP7_75t_R | CLK | fall_power | 10 | 0.14% | 5, 0.72 |
| DHLx1_ASAP7_75t_R | CLK | rise_power | 9 | 0.38% | 320, 46.08 |
| DHLx1_ASAP7_75t_R | CLK | fall_power | 8 | 0.48% | 7.071, 1.018 |
| DHLx1_ASAP7_75t_R | D | rise_power | 9 | 0.45% | 226.3, 32.58 |
| DHLx1_ASAP7_75t_R | D | fall_power | 8 | 1.51% | 7.071, 1.018 |
| DLLx1_ASAP7_75t_R | CLK | rise_power | 9 | 0.14% | 320, 46.08 |
| DLLx1_ASAP7_75t_R | CLK | fall_power | 8 | 0.47% | 320, 46.08 |
| DLLx1_ASAP7_75t_R | D | rise_power | 9 | 0.44% | 226.3, 32.58 |
| DLLx1_ASAP7_75t_R | D | fall_power | 8 | 1.72% | 7.071, 1.018 |
| ICGx2_ASAP7_75t_R | CLK | rise_power | 9 | 0.93% | 40, 5.76 |
| ICGx2_ASAP7_75t_R | CLK | fall_power | 8 | 0.12% | 56.57, 8.146 |
