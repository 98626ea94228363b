# Sigma at unseen points

Written by `vestat check sigma --results build/mc/without_clock_gate.csv build/mc/points/ICGx2_ASAP7_75t_R.csv build/mc/constraints/ICGx2_ASAP7_75t_R.csv --lib lib` at commit 12d361f on 2026-12-22 03:05 UTC from the Monte Carlo results it names. Threshold sigma 25 mV for one fin, divided by sqrt(nfin). Sample seed 1729, 200, 500 samples a point, 2000 bootstrap resamples with seed 4242. Bound 10% of the control-variate reference or 0.3 ps, whichever is larger. Times in ps, intervals at 95%.

| Cell | Arc | Table | Point | Library | MC | MC interval | CV | CV interval | Error | Limit | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_R | A to Y | cell_rise | middle | 2.192 | 2.276 | 2.109 to 2.438 | 2.206 | 2.180 to 2.236 | -0.014 | 0.300 | pass |
| INVx1_ASAP7_75t_R | A to Y | cell_fall | middle | 1.964 | 2.087 | 1.963 to 2.206 | 1.930 | 1.913 to 1.947 | +0.034 | 0.300 | pass |
| INVx1_ASAP7_75t_R | A to Y | rise_transition | middle | 2.250 | 2.351 | 2.168 to 2.532 | 2.280 | 2.227 to 2.340 | -0.030 | 0.300 | pass |
| INVx1_ASAP7_75t_R | A to Y | fall_transition | middle | 1.417 | 1.535 | 1.441 to 1.627 | 1.422 | 1.391 to 1.453 | -0.005 | 0.300 | pass |
| INVx1_ASAP7_75t_R | A to Y | cell_rise | last | 8.547 | 8.465 | 7.907 to 8.992 | 8.569 | 8.498 to 8.643 | -0.022 | 0.857 | pass |
| INVx1_ASAP7_75t_R | A to Y | cell_fall | last | 7.678 | 7.586 | 7.076 to 8.050 | 7.503 | 7.438 to 7.570 | +0.176 | 0.750 | pass |
| INVx1_ASAP7_75t_R | A to Y | rise_transition | last | 8.736 | 8.702 | 8.105 to 9.266 | 8.814 | 8.672 to 8.962 | -0.077 | 0.881 | pass |
| INVx1_ASAP7_75t_R | A to Y | fall_transition | last | 5.479 | 5.518 | 5.139 to 5.868 | 5.465 | 5.342 to 5.593 | +0.015 | 0.546 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | cell_rise | middle | 3.636 | 3.568 | 3.356 to 3.784 | 3.641 | 3.602 to 3.684 | -0.005 | 0.364 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | cell_fall | middle | 2.462 | 2.477 | 2.318 to 2.630 | 2.431 | 2.408 to 2.457 | +0.031 | 0.300 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | rise_transition | middle | 4.635 | 4.575 | 4.298 to 4.865 | 4.668 | 4.592 to 4.750 | -0.032 | 0.467 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | fall_transition | middle | 2.723 | 2.730 | 2.543 to 2.918 | 2.758 | 2.713 to 2.806 | -0.034 | 0.300 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | cell_rise | last | 13.913 | 14.224 | 13.307 to 15.093 | 14.024 | 13.845 to 14.184 | -0.110 | 1.402 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | cell_fall | last | 9.502 | 8.692 | 8.177 to 9.178 | 9.364 | 9.312 to 9.418 | +0.138 | 0.936 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | rise_transition | last | 17.760 | 18.244 | 17.038 to 19.383 | 17.997 | 17.644 to 18.314 | -0.237 | 1.800 | pass |
| NAND2xp5_ASAP7_75t_R | A to Y | fall_transition | last | 10.588 | 9.793 | 9.169 to 10.398 | 10.741 | 10.635 to 10.849 | -0.153 | 1.074 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | cell_rise | middle | 3.600 | 3.575 | 3.351 to 3.776 | 3.571 | 3.528 to 3.615 | +0.028 | 0.357 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | cell_fall | middle | 2.703 | 2.777 | 2.600 to 2.943 | 2.709 | 2.683 to 2.737 | -0.006 | 0.300 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | rise_transition | middle | 4.564 | 4.539 | 4.258 to 4.790 | 4.534 | 4.449 to 4.618 | +0.030 | 0.453 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | fall_transition | middle | 2.553 | 2.693 | 2.523 to 2.854 | 2.578 | 2.535 to 2.623 | -0.025 | 0.300 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | cell_rise | last | 13.875 | 13.953 | 13.043 to 14.784 | 13.905 | 13.729 to 14.065 | -0.030 | 1.390 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | cell_fall | last | 10.417 | 9.698 | 9.074 to 10.350 | 10.522 | 10.433 to 10.632 | -0.104 | 1.052 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | rise_transition | last | 17.683 | 17.826 | 16.643 to 18.905 | 17.759 | 17.415 to 18.076 | -0.076 | 1.776 | pass |
| NAND2xp5_ASAP7_75t_R | B to Y | fall_transition | last | 9.878 | 9.263 | 8.645 to 9.925 | 10.041 | 9.893 to 10.232 | -0.163 | 1.004 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | cell_rise | middle | 3.340 | 3.267 | 3.047 to 3.482 | 3.309 | 3.285 to 3.336 | +0.030 | 0.331 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | cell_fall | middle | 3.892 | 3.930 | 3.658 to 4.205 | 3.913 | 3.867 to 3.967 | -0.022 | 0.391 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | rise_transition | middle | 2.749 | 2.669 | 2.488 to 2.842 | 2.747 | 2.714 to 2.785 | +0.002 | 0.300 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | fall_transition | middle | 1.931 | 1.957 | 1.829 to 2.081 | 1.940 | 1.914 to 1.966 | -0.009 | 0.300 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | cell_rise | last | 9.464 | 9.638 | 9.069 to 10.177 | 9.279 | 9.200 to 9.360 | +0.185 | 0.928 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | cell_fall | last | 9.242 | 10.058 | 9.415 to 10.672 | 9.088 | 9.004 to 9.173 | +0.154 | 0.909 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | rise_transition | last | 10.600 | 11.023 | 10.309 to 11.702 | 10.650 | 10.491 to 10.813 | -0.051 | 1.065 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to QN | fall_transition | last | 7.389 | 7.996 | 7.421 to 8.554 | 7.461 | 7.318 to 7.613 | -0.072 | 0.746 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to D | setup_rising rise_constraint | middle | 2.442 | 2.373 | 2.131 to 2.603 | 2.401 | 2.374 to 2.427 | +0.041 | 0.300 | pass |
| DFFHQNx1_ASAP7_75t_R | CLK to D | hold_rising fall_constraint | middle | 2.818 | 2.623 | 2.333 to 2.902 | 2.766 | 2.745 to 2.786 | +0.053 | 0.300 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | cell_rise | middle | 3.287 | 3.226 | 3.035 to 3.418 | 3.265 | 3.233 to 3.293 | +0.023 | 0.326 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | cell_fall | middle | 3.634 | 3.744 | 3.505 to 3.970 | 3.621 | 3.579 to 3.664 | +0.013 | 0.362 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | rise_transition | middle | 1.195 | 1.188 | 1.115 to 1.263 | 1.187 | 1.177 to 1.198 | +0.008 | 0.300 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | fall_transition | middle | 1.250 | 1.292 | 1.213 to 1.374 | 1.258 | 1.237 to 1.279 | -0.008 | 0.300 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | cell_rise | last | 7.579 | 7.490 | 7.074 to 7.896 | 7.571 | 7.529 to 7.610 | +0.008 | 0.757 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | cell_fall | last | 7.585 | 7.519 | 7.062 to 7.964 | 7.564 | 7.512 to 7.621 | +0.021 | 0.756 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | rise_transition | last | 3.793 | 3.751 | 3.526 to 3.970 | 3.794 | 3.761 to 3.828 | -0.001 | 0.379 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to QN | fall_transition | last | 2.733 | 2.608 | 2.435 to 2.760 | 2.712 | 2.686 to 2.737 | +0.021 | 0.300 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to D | setup_falling rise_constraint | middle | 2.701 | 2.882 | 2.575 to 3.175 | 2.711 | 2.662 to 2.774 | -0.011 | 0.300 | pass |
| DFFLQNx2_ASAP7_75t_R | CLK to D | hold_falling fall_constraint | middle | 2.660 | 2.900 | 2.601 to 3.183 | 2.576 | 2.507 to 2.647 | +0.084 | 0.300 | pass |
| BUFx2_ASAP7_75t_R | A to Y | cell_rise | middle | 1.910 | 1.873 | 1.754 to 1.989 | 1.888 | 1.884 to 1.892 | +0.023 | 0.300 | pass |
| BUFx2_ASAP7_75t_R | A to Y | cell_fall | middle | 1.908 | 1.823 | 1.716 to 1.929 | 1.872 | 1.868 to 1.877 | +0.035 | 0.300 | pass |
| BUFx2_ASAP7_75t_R | A to Y | rise_transition | middle | 0.960 | 0.981 | 0.921 to 1.042 | 0.969 | 0.960 to 0.979 | -0.010 | 0.300 | pass |
| BUFx2_ASAP7_75t_R | A to Y | fall_transition | middle | 0.670 | 0.649 | 0.604 to 0.692 | 0.672 | 0.664 to 0.679 | -0.002 | 0.300 | pass |
| BUFx2_ASAP7_75t_R | A to Y | cell_rise | last | 6.868 | 7.223 | 6.751 to 7.607 | 6.850 | 6.821 to 6.878 | +0.018 | 0.685 | pass |
| BUFx2_ASAP7_75t_R | A to Y | cell_fall | last | 6.604 | 6.906 | 6.384 to 7.416 | 6.641 | 6.597 to 6.692 | -0.036 | 0.664 | pass |
| BUFx2_ASAP7_75t_R | A to Y | rise_transition | last | 3.730 | 3.562 | 3.334 to 3.789 | 3.760 | 3.725 to 3.799 | -0.030 | 0.376 | pass |
| BUFx2_ASAP7_75t_R | A to Y | fall_transition | last | 2.583 | 2.652 | 2.472 to 2.833 | 2.608 | 2.572 to 2.644 | -0.025 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | cell_rise | middle | 2.733 | 2.647 | 2.497 to 2.793 | 2.689 | 2.674 to 2.706 | +0.044 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | cell_fall | middle | 2.644 | 2.561 | 2.393 to 2.711 | 2.600 | 2.584 to 2.618 | +0.043 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | rise_transition | middle | 2.708 | 2.757 | 2.588 to 2.926 | 2.727 | 2.695 to 2.762 | -0.019 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | fall_transition | middle | 1.889 | 1.973 | 1.849 to 2.092 | 1.910 | 1.880 to 1.942 | -0.021 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | cell_rise | last | 9.050 | 9.399 | 8.794 to 9.963 | 8.976 | 8.900 to 9.060 | +0.075 | 0.898 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | cell_fall | last | 8.466 | 8.551 | 7.963 to 9.109 | 8.328 | 8.258 to 8.404 | +0.138 | 0.833 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | rise_transition | last | 10.552 | 10.772 | 9.990 to 11.507 | 10.785 | 10.626 to 10.957 | -0.233 | 1.078 | pass |
| DHLx1_ASAP7_75t_R | CLK to Q | fall_transition | last | 7.427 | 7.730 | 7.209 to 8.246 | 7.450 | 7.321 to 7.584 | -0.023 | 0.745 | pass |
| DHLx1_ASAP7_75t_R | D to Q | cell_rise | middle | 2.420 | 2.534 | 2.383 to 2.663 | 2.375 | 2.356 to 2.395 | +0.045 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | D to Q | cell_fall | middle | 2.324 | 2.161 | 2.024 to 2.297 | 2.268 | 2.255 to 2.281 | +0.056 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | D to Q | rise_transition | middle | 2.696 | 2.763 | 2.574 to 2.936 | 2.706 | 2.667 to 2.748 | -0.010 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | D to Q | fall_transition | middle | 1.869 | 1.721 | 1.612 to 1.826 | 1.865 | 1.843 to 1.886 | +0.004 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | D to Q | cell_rise | last | 8.340 | 8.169 | 7.648 to 8.690 | 8.218 | 8.149 to 8.285 | +0.122 | 0.822 | pass |
| DHLx1_ASAP7_75t_R | D to Q | cell_fall | last | 7.446 | 7.339 | 6.837 to 7.828 | 7.325 | 7.272 to 7.378 | +0.121 | 0.733 | pass |
| DHLx1_ASAP7_75t_R | D to Q | rise_transition | last | 10.544 | 10.267 | 9.603 to 10.935 | 10.629 | 10.479 to 10.778 | -0.085 | 1.063 | pass |
| DHLx1_ASAP7_75t_R | D to Q | fall_transition | last | 7.406 | 7.490 | 7.047 to 7.908 | 7.443 | 7.358 to 7.529 | -0.038 | 0.744 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | cell_rise | middle | 2.698 | 2.597 | 2.421 to 2.769 | 2.660 | 2.635 to 2.691 | +0.038 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | cell_fall | middle | 2.702 | 2.608 | 2.452 to 2.758 | 2.672 | 2.656 to 2.687 | +0.030 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | rise_transition | middle | 2.709 | 2.741 | 2.532 to 2.959 | 2.746 | 2.689 to 2.816 | -0.037 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | fall_transition | middle | 1.894 | 1.891 | 1.769 to 2.013 | 1.901 | 1.871 to 1.930 | -0.007 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | cell_rise | last | 8.953 | 8.395 | 7.838 to 8.918 | 8.835 | 8.765 to 8.913 | +0.118 | 0.883 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | cell_fall | last | 8.196 | 8.387 | 7.801 to 8.921 | 8.089 | 8.034 to 8.145 | +0.106 | 0.809 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | rise_transition | last | 10.548 | 10.304 | 9.553 to 11.026 | 10.739 | 10.586 to 10.909 | -0.191 | 1.074 | pass |
| DLLx1_ASAP7_75t_R | CLK to Q | fall_transition | last | 7.433 | 7.687 | 7.212 to 8.151 | 7.469 | 7.368 to 7.573 | -0.036 | 0.747 | pass |
| DLLx1_ASAP7_75t_R | D to Q | cell_rise | middle | 2.422 | 2.483 | 2.331 to 2.640 | 2.385 | 2.361 to 2.413 | +0.037 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | D to Q | cell_fall | middle | 2.326 | 2.129 | 1.994 to 2.261 | 2.283 | 2.271 to 2.296 | +0.042 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | D to Q | rise_transition | middle | 2.697 | 2.780 | 2.596 to 2.971 | 2.717 | 2.669 to 2.772 | -0.019 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | D to Q | fall_transition | middle | 1.870 | 1.773 | 1.654 to 1.885 | 1.889 | 1.866 to 1.912 | -0.020 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | D to Q | cell_rise | last | 8.342 | 8.110 | 7.618 to 8.613 | 8.205 | 8.129 to 8.294 | +0.137 | 0.820 | pass |
| DLLx1_ASAP7_75t_R | D to Q | cell_fall | last | 7.449 | 7.466 | 6.986 to 7.915 | 7.357 | 7.295 to 7.419 | +0.092 | 0.736 | pass |
| DLLx1_ASAP7_75t_R | D to Q | rise_transition | last | 10.546 | 10.578 | 9.845 to 11.310 | 10.618 | 10.458 to 10.795 | -0.073 | 1.062 | pass |
| DLLx1_ASAP7_75t_R | D to Q | fall_transition | last | 7.408 | 7.676 | 7.206 to 8.149 | 7.481 | 7.383 to 7.581 | -0.073 | 0.748 | pass |
| DHLx1_ASAP7_75t_R | CLK to D | setup_falling rise_constraint | middle | 2.383 | 2.305 | 2.090 to 2.501 | 2.344 | 2.335 to 2.352 | +0.039 | 0.300 | pass |
| DHLx1_ASAP7_75t_R | CLK to D | hold_falling fall_constraint | middle | 2.355 | 2.344 | 2.102 to 2.561 | 2.267 | 2.213 to 2.312 | +0.088 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to D | setup_rising rise_constraint | middle | 2.231 | 2.064 | 1.882 to 2.221 | 2.177 | 2.168 to 2.187 | +0.054 | 0.300 | pass |
| DLLx1_ASAP7_75t_R | CLK to D | hold_rising fall_constraint | middle | 2.455 | 2.533 | 2.262 to 2.779 | 2.436 | 2.401 to 2.468 | +0.019 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | cell_rise | middle | 1.238 | 1.148 | 1.067 to 1.223 | 1.216 | 1.210 to 1.221 | +0.022 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | cell_fall | middle | 1.344 | 1.274 | 1.198 to 1.353 | 1.328 | 1.323 to 1.332 | +0.016 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | rise_transition | middle | 0.968 | 0.986 | 0.921 to 1.055 | 0.980 | 0.968 to 0.992 | -0.011 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | fall_transition | middle | 0.657 | 0.678 | 0.632 to 0.723 | 0.663 | 0.653 to 0.676 | -0.006 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | cell_rise | last | 4.288 | 4.121 | 3.851 to 4.363 | 4.247 | 4.220 to 4.272 | +0.041 | 0.425 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | cell_fall | last | 4.554 | 4.313 | 4.058 to 4.565 | 4.522 | 4.488 to 4.555 | +0.031 | 0.452 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | rise_transition | last | 3.751 | 3.807 | 3.573 to 4.034 | 3.773 | 3.737 to 3.808 | -0.022 | 0.377 | pass |
| ICGx2_ASAP7_75t_R | CLK to GCLK | fall_transition | last | 2.594 | 2.811 | 2.610 to 3.010 | 2.608 | 2.568 to 2.648 | -0.014 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to ENA | setup_rising rise_constraint | middle | 2.476 | 2.220 | 2.028 to 2.415 | 2.376 | 2.363 to 2.388 | +0.100 | 0.300 | pass |
| ICGx2_ASAP7_75t_R | CLK to ENA | hold_rising fall_constraint | middle | 2.329 | 2.369 | 2.117 to 2.630 | 2.266 | 2.246 to 2.285 | +0.063 | 0.300 | pass |
