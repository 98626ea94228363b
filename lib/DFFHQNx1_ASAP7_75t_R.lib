library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit 8b9dcb0 on 2026-12-20 04:15 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC; internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit 8b9dcb0 on 2026-12-20 04:15 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC; internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
    index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 167.971;
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 190.148;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 163.183;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 176.018;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 188.474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 171.27;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 146.992;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 146.132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 161.551;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.469354;
      rise_capacitance : 0.469331;
      fall_capacitance : 0.469354;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("42.9375, 42.9688, 43.4688, 46.375, 55.875, 74.8438, 103.219");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("25.5469, 25.9844, 28.3594, 36.3906, 48.7344, 65.4531, 87.7344");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.544881;
      rise_capacitance : 0.544724;
      fall_capacitance : 0.544881;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.25781, 7.88281, 5.69531, 2.69531, -1.21094, -6.39844, -13.3047", \
            "10.5078, 9.10156, 6.97656, 4.00781, 0.101562, -5.11719, -12.0859", \
            "12.6172, 11.2109, 9.05469, 6.05469, 2.11719, -3.13281, -10.1328", \
            "16.5234, 15.0234, 12.5859, 9.33594, 5.27344, -0.0078125, -7.07031", \
            "22.0312, 20.5, 17.7812, 14.0312, 9.59375, 4.125, -2.9375", \
            "30.0391, 28.3828, 25.3828, 21.0078, 15.8203, 9.69531, 2.25781", \
            "40.9766, 39.2578, 36.0078, 31.1328, 25.1016, 18.0703, 9.63281" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.36719, -0.0703125, -3.25781, -9.38281, -18.7266, -31.3203, -47.8203", \
            "2.53906, 1.07031, -2.02344, -8.02344, -17.3359, -29.8984, -46.4297", \
            "4.6875, 3.1875, 0.1875, -5.78125, -15.0625, -27.75, -44.375", \
            "9.14062, 7.54688, 4.45312, -1.51562, -10.9531, -24.0469, -41.2031", \
            "16.4062, 14.7812, 11.5312, 5.46875, -4.15625, -17.9688, -36.3125", \
            "26.9922, 25.3047, 21.8984, 15.6484, 5.92969, -8.32031, -28.1641", \
            "41.7578, 40.0078, 36.5703, 30.1016, 20.1641, 5.69531, -15.1797" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.19934, 1.06362, 1.10453, 1.55602, 2.61821, 4.70474, 8.61553", \
            "1.20025, 1.11138, 1.13553, 1.53379, 2.62701, 4.70898, 8.63486", \
            "1.33803, 1.2195, 1.19237, 1.56979, 2.63227, 4.71735, 8.6445", \
            "1.6154, 1.57221, 1.55956, 1.80847, 2.72132, 4.76637, 8.68198", \
            "2.36879, 2.36412, 2.42074, 2.5225, 3.20279, 5.02291, 8.80349", \
            "3.9996, 4.01638, 4.02283, 4.11864, 4.52468, 5.88799, 9.30322", \
            "7.08067, 7.0717, 7.06462, 7.10524, 7.33407, 8.23557, 10.8919" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.57802, 1.58048, 1.683, 2.01606, 2.91515, 5.0141, 9.11023", \
            "1.61079, 1.56666, 1.65047, 2.0025, 2.90085, 5.02139, 9.11092", \
            "1.66255, 1.64344, 1.72941, 2.04739, 2.95796, 5.04893, 9.11973", \
            "1.87301, 1.86677, 1.89758, 2.20029, 3.12227, 5.17791, 9.23747", \
            "2.59537, 2.60797, 2.60794, 2.80249, 3.60912, 5.5791, 9.5196", \
            "4.0734, 4.07049, 4.11061, 4.21505, 4.79457, 6.49173, 10.2846", \
            "6.99776, 7.00281, 7.02693, 7.11577, 7.48162, 8.70428, 11.9858" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.10156, -2.97656, -1.22656, 1.24219, 4.67969, 9.36719, 15.5859", \
            "-5.23438, -4.29688, -2.54688, -0.078125, 3.39062, 8.14062, 14.3906", \
            "-7.34375, -6.34375, -4.59375, -2.0625, 1.40625, 6.21875, 12.5312", \
            "-10.3516, -9.25781, -7.44531, -4.91406, -1.47656, 3.24219, 9.55469", \
            "-14.6875, -13.4375, -11.4062, -8.625, -5.0625, -0.375, 5.75", \
            "-20.5469, -19.2031, -16.9844, -13.8906, -9.98438, -5.01562, 1.17188", \
            "-28.3594, -27.0156, -24.6719, -21.4219, -17.2344, -11.8594, -5.17188" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.2109, 12.6797, 15.6172, 21.2109, 29.3359, 40.5547, 55.4297", \
            "9.53125, 11, 13.9688, 19.6562, 27.8438, 39.1562, 54.1562", \
            "7.34375, 8.8125, 11.8125, 17.5625, 25.8438, 37.2812, 52.375", \
            "4.80469, 6.24219, 9.27344, 15.0859, 23.5234, 35.0547, 50.2422", \
            "1.25, 2.59375, 5.59375, 11.75, 20.6875, 32.6562, 48.0938", \
            "-4.0625, -2.8125, -0.03125, 6.375, 16.2812, 29.4688, 45.9375", \
            "-11.25, -10.0938, -7.65625, -1.8125, 8.5625, 23.5, 41.9375" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.45757, 0.632095, 0.887002, 1.52042, 2.53653, 4.60077, 8.50153", \
            "0.519993, 0.638063, 0.897929, 1.54451, 2.56399, 4.59218, 8.50498", \
            "0.970822, 1.19251, 1.11743, 1.63353, 2.5638, 4.63349, 8.52569", \
            "1.17813, 1.21458, 1.55565, 1.74054, 2.69912, 4.69567, 8.57774", \
            "2.09868, 2.12121, 2.18849, 2.46552, 3.17649, 4.94889, 8.67804", \
            "3.77387, 3.77837, 3.80715, 3.96694, 4.43248, 5.79734, 9.15547", \
            "6.80758, 6.80063, 6.84141, 6.88185, 7.16547, 8.05959, 10.6884" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.933031, 0.974289, 1.07497, 1.50503, 2.59458, 4.73329, 8.76734", \
            "1.04766, 1.08541, 1.17214, 1.57276, 2.6127, 4.73598, 8.77045", \
            "1.2865, 1.31287, 1.35024, 1.71484, 2.6694, 4.75344, 8.77869", \
            "1.84875, 1.87746, 1.90239, 2.10046, 2.90574, 4.87813, 8.81846", \
            "2.99587, 3.01626, 3.03811, 3.14911, 3.66338, 5.27333, 8.99194", \
            "4.65629, 4.65461, 4.78337, 5.08651, 5.50525, 6.63611, 9.71858", \
            "7.57271, 7.50612, 7.51272, 8.03729, 8.91595, 9.83016, 12.0357" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.8635, 53.9281, 62.1598, 75.823, 100.102, 147.045, 240.387", \
            "50.3753, 55.4401, 63.6714, 77.3353, 101.614, 148.556, 241.9", \
            "53.4052, 58.47, 66.7014, 80.3649, 104.644, 151.586, 244.93", \
            "59.057, 64.123, 72.3546, 86.0181, 110.296, 157.239, 250.584", \
            "67.8132, 72.8828, 81.1164, 94.7807, 119.059, 166.002, 259.349", \
            "80.1776, 85.2506, 93.4845, 107.148, 131.424, 178.367, 271.716", \
            "97.3117, 102.39, 110.625, 124.298, 148.579, 195.523, 288.871" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.523, 25.5793, 38.1485, 62.2165, 110.989, 210.621, 413.036", \
            "18.5225, 25.5838, 38.148, 62.2166, 110.986, 210.622, 413.037", \
            "18.5156, 25.5722, 38.1504, 62.2138, 110.989, 210.622, 413.037", \
            "18.5198, 25.5818, 38.1497, 62.2155, 110.988, 210.623, 413.037", \
            "18.5301, 25.5844, 38.1581, 62.2218, 110.995, 210.625, 413.037", \
            "18.5479, 25.6047, 38.1619, 62.2318, 110.992, 210.623, 413.038", \
            "18.5673, 25.6228, 38.1835, 62.2608, 111.014, 210.635, 413.037" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1192, 53.6478, 62.3656, 75.3442, 96.9401, 137.02, 215.793", \
            "49.6541, 55.1801, 63.8995, 76.8778, 98.4736, 138.553, 217.327", \
            "52.7019, 58.2296, 66.9497, 79.9284, 101.525, 141.605, 220.38", \
            "58.437, 63.9635, 72.6849, 85.667, 107.265, 147.346, 226.124", \
            "67.4011, 72.92, 81.6384, 94.6235, 116.226, 156.309, 235.092", \
            "80.1161, 85.6316, 94.3507, 107.347, 128.963, 169.051, 247.842", \
            "97.949, 103.443, 112.147, 125.142, 146.762, 186.859, 265.664" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7146, 26.1249, 36.4349, 55.2133, 92.3376, 168.861, 326.347", \
            "19.7328, 26.1036, 36.4364, 55.2203, 92.3367, 168.86, 326.347", \
            "19.7288, 26.1251, 36.4458, 55.2232, 92.3387, 168.86, 326.347", \
            "19.7686, 26.1391, 36.4622, 55.2371, 92.345, 168.864, 326.348", \
            "19.7763, 26.1499, 36.4754, 55.2442, 92.3478, 168.864, 326.348", \
            "19.8088, 26.2279, 36.5331, 55.289, 92.3795, 168.883, 326.354", \
            "19.8642, 26.2757, 36.5678, 55.299, 92.3831, 168.886, 326.361" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.82951, 1.96673, 2.18671, 2.51206, 3.30244, 5.11823, 8.97298", \
            "1.85243, 1.98804, 2.20579, 2.52922, 3.31522, 5.1264, 8.97782", \
            "1.91044, 2.04211, 2.25473, 2.57168, 3.34821, 5.14787, 8.98992", \
            "2.15808, 2.2755, 2.46794, 2.76091, 3.49533, 5.24465, 9.0459", \
            "3.0187, 3.10414, 3.2482, 3.47624, 4.08397, 5.65416, 9.28926", \
            "5.01045, 5.06265, 5.15265, 5.29774, 5.71628, 6.9258, 10.1139", \
            "9.00707, 9.03688, 9.08812, 9.17302, 9.41999, 10.1993, 12.5842" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.64461, 0.860068, 1.18452, 2.00202, 3.80539, 7.50766, 14.9746", \
            "0.686953, 0.872707, 1.18592, 2.00233, 3.80646, 7.50741, 14.9752", \
            "0.662621, 0.8673, 1.18427, 2.00172, 3.8045, 7.50761, 14.9749", \
            "0.680272, 0.871192, 1.1853, 2.00242, 3.80642, 7.50712, 14.9751", \
            "0.651939, 0.864342, 1.18453, 2.00165, 3.80503, 7.50762, 14.9747", \
            "0.689434, 0.870765, 1.18583, 2.00134, 3.80638, 7.50597, 14.9751", \
            "0.678091, 0.87315, 1.1895, 2.00093, 3.80712, 7.50629, 14.9741" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "2.58956, 2.79986, 2.99738, 3.20445, 3.75196, 5.03298, 7.94853", \
            "2.60631, 2.81521, 3.01251, 3.21768, 3.7634, 5.04155, 7.95385", \
            "2.64548, 2.85177, 3.04539, 3.24896, 3.7902, 5.06166, 7.96697", \
            "2.85315, 3.04488, 3.22814, 3.42075, 3.93898, 5.17463, 8.03964", \
            "3.59996, 3.75578, 3.90782, 4.06969, 4.51509, 5.62615, 8.338", \
            "5.48191, 5.58757, 5.69229, 5.80869, 6.12703, 6.9866, 9.3113", \
            "9.41805, 9.47982, 9.54162, 9.61104, 9.80959, 10.3696, 12.0601" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.06112, 1.03779, 1.06639, 1.47669, 2.5725, 5.20564, 10.4798", \
            "1.04536, 1.03363, 1.06334, 1.48209, 2.57108, 5.20419, 10.4803", \
            "1.05099, 1.03906, 1.06408, 1.47845, 2.57324, 5.20413, 10.4799", \
            "1.04762, 1.03098, 1.06046, 1.48008, 2.56914, 5.20348, 10.4802", \
            "1.0372, 1.0234, 1.05786, 1.47835, 2.5689, 5.20319, 10.48", \
            "1.04156, 1.02158, 1.06025, 1.47204, 2.57047, 5.20349, 10.4788", \
            "1.01368, 1.00051, 1.03467, 1.46121, 2.56481, 5.2032, 10.4793" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.00371, 1.00751, 1.01272, 1.02046, 1.02757, 1.0326, 1.03661", \
            "0.997728, 1.00113, 1.00676, 1.01401, 1.02112, 1.02685, 1.03038", \
            "0.988667, 0.992068, 0.997721, 1.00498, 1.01207, 1.01754, 1.02121", \
            "0.980618, 0.984011, 0.989719, 0.996971, 1.00402, 1.00947, 1.01315", \
            "0.982553, 0.986008, 0.991763, 0.998959, 1.00595, 1.01134, 1.01502", \
            "1.00062, 1.0042, 1.00971, 1.01682, 1.02369, 1.02915, 1.03284", \
            "1.05211, 1.05561, 1.06125, 1.06815, 1.07487, 1.08038, 1.08416" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.959496, 0.96315, 0.970414, 0.977639, 0.982867, 0.98667, 0.988353", \
            "0.954214, 0.95805, 0.96522, 0.972441, 0.977687, 0.981268, 0.983198", \
            "0.945712, 0.949616, 0.956792, 0.964042, 0.969315, 0.972789, 0.974841", \
            "0.934356, 0.938153, 0.945293, 0.952599, 0.957948, 0.961404, 0.963525", \
            "0.931001, 0.934586, 0.941492, 0.948853, 0.954426, 0.958031, 0.960276", \
            "0.941915, 0.945028, 0.951591, 0.959048, 0.964995, 0.968922, 0.97127", \
            "0.984431, 0.986769, 0.992612, 1.00004, 1.00648, 1.01096, 1.01381" \
          );
        }
      }
    }
  }
}
