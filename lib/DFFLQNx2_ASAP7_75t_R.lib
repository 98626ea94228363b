library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit fd67138 on 2026-12-20 18:51 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC; internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit fd67138 on 2026-12-20 18:51 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC; internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
  cell (DFFLQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 205.079;
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 210.124;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 182.433;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 184.919;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 196.964;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 228.972;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 198.533;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 214.811;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 223.879;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.472281;
      rise_capacitance : 0.472113;
      fall_capacitance : 0.472281;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("20.4062, 21.6953, 25.8203, 34.5391, 46.9141, 63.6016, 85.3203");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("47.4219, 47.2656, 47.2344, 52.0547, 66.8672, 91.2109, 125.992");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.541957;
      rise_capacitance : 0.541796;
      fall_capacitance : 0.541957;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.4375, -5.125, -8.5625, -15.125, -26.0312, -40.9375, -60.375", \
            "-2.1875, -3.8125, -7.15625, -13.6875, -24.5938, -39.5312, -58.9688", \
            "-0.078125, -1.67188, -4.95312, -11.4531, -22.3594, -37.4219, -57.0469", \
            "3.94531, 2.32031, -0.960938, -7.55469, -18.7422, -34.2422, -54.3359", \
            "10.3125, 8.65625, 5.375, -1.28125, -12.9062, -29.3438, -50.375", \
            "19.6484, 17.9297, 14.5859, 8.02344, -3.69531, -21.1328, -44.0078", \
            "32.3047, 30.5859, 27.2109, 20.6172, 9.08594, -8.35156, -32.8516" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.10156, 8.00781, 6.07031, 2.78906, -2.24219, -9.30469, -18.9297", \
            "10.3125, 9.15625, 7.28125, 4.0625, -0.96875, -8.09375, -17.8125", \
            "12.3828, 11.2578, 9.32031, 6.10156, 1.13281, -6.05469, -15.8984", \
            "16.3672, 15.0859, 12.8984, 9.42969, 4.46094, -2.66406, -12.6016", \
            "22.1875, 20.75, 18.1875, 14.1562, 8.78125, 1.5625, -8.15625", \
            "30.6641, 29.1016, 26.1328, 21.4141, 15.1328, 7.16406, -2.77344", \
            "42.9297, 41.2422, 37.9297, 32.5234, 25.3047, 16.3984, 5.49219" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.56001, 1.43979, 1.58243, 1.80692, 2.73636, 4.87252, 8.84937", \
            "1.35215, 1.40931, 1.61536, 1.78367, 2.75456, 4.87717, 8.83955", \
            "1.41023, 1.45267, 1.57977, 1.82806, 2.79449, 5.20102, 8.88908", \
            "1.69479, 1.71818, 1.8358, 2.08617, 2.94716, 4.9773, 8.94817", \
            "2.46385, 2.46306, 2.52405, 2.73389, 3.53319, 5.41101, 9.22466", \
            "4.12722, 4.12048, 4.13838, 4.25787, 4.83464, 6.4646, 10.027", \
            "7.33255, 7.33649, 7.35623, 7.39464, 7.72963, 8.90442, 12.0191" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.984322, 0.959504, 1.21711, 1.71023, 2.73796, 4.67575, 8.32804", \
            "1.02558, 0.865416, 1.22592, 1.68879, 2.74828, 4.71067, 8.34352", \
            "1.11927, 1.06728, 1.30159, 1.71148, 2.72979, 4.73299, 8.38378", \
            "1.45918, 1.45163, 1.4738, 1.91271, 2.79571, 4.76652, 8.42385", \
            "2.24544, 2.26631, 2.32568, 2.54634, 3.2882, 4.96926, 8.53443", \
            "3.82104, 3.82527, 3.82117, 3.95799, 4.39786, 5.76593, 8.93527", \
            "6.71506, 6.7249, 6.69319, 6.73934, 6.97663, 7.89604, 10.4086" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.4844, 13.0156, 16.0781, 22.2031, 32.1094, 45.7969, 64.2656", \
            "9.88281, 11.4141, 14.4766, 20.7266, 30.6328, 44.4141, 62.8828", \
            "7.73438, 9.23438, 12.2969, 18.5781, 28.6406, 42.5156, 61.0781", \
            "5.15625, 6.65625, 9.6875, 15.9062, 26.125, 40.1562, 58.8438", \
            "1.13281, 2.63281, 5.72656, 12.1641, 22.8516, 37.2578, 56.2266", \
            "-5.625, -4.15625, -1, 5.84375, 17.6562, 33.3125, 53.25", \
            "-13.9453, -12.4453, -9.44531, -3.22656, 8.61719, 25.9922, 48.2734" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.53125, -3.34375, -1.1875, 2.125, 6.5625, 12.75, 21.625", \
            "-5.625, -4.59375, -2.5, 0.84375, 5.34375, 11.625, 20.5312", \
            "-7.73438, -6.67188, -4.57812, -1.26562, 3.29688, 9.67188, 18.7344", \
            "-10.9375, -9.75, -7.625, -4.34375, 0.09375, 6.40625, 15.5625", \
            "-15.1562, -13.875, -11.4688, -7.875, -3.46875, 2.5625, 11.3438", \
            "-21.1719, -19.8281, -17.2344, -13.1719, -8.35938, -2.10938, 6.51562", \
            "-30.1562, -28.75, -26.0312, -21.7188, -16.625, -10.0312, -0.96875" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.07782, 1.14159, 1.23297, 1.45979, 2.59813, 4.74334, 8.66956", \
            "1.1281, 1.18826, 1.30041, 1.47195, 2.60491, 4.75042, 8.66908", \
            "1.23741, 1.28592, 1.38691, 1.61272, 2.66145, 4.78034, 8.69446", \
            "1.68894, 1.74767, 1.78285, 1.93126, 2.85504, 4.87854, 8.74734", \
            "2.6783, 2.73723, 2.76161, 2.82964, 3.46858, 5.22798, 8.91679", \
            "4.3961, 4.41184, 4.48834, 4.64281, 5.13063, 6.43209, 9.60859", \
            "7.44306, 7.41706, 7.41397, 7.6109, 8.3102, 9.4622, 11.9351" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.873495, 1.03604, 1.33938, 1.82321, 2.83193, 4.66337, 8.31239", \
            "0.876709, 1.01387, 1.23752, 1.78746, 2.86745, 4.68315, 8.32624", \
            "0.982782, 1.07271, 1.26373, 1.80182, 2.90376, 4.74066, 8.35388", \
            "1.40255, 1.44931, 1.61294, 1.99454, 3.05959, 4.80603, 8.43032", \
            "2.33628, 2.33849, 2.42697, 2.69725, 3.37542, 5.01199, 8.54301", \
            "3.80192, 3.82916, 3.85219, 3.89349, 4.50601, 5.76534, 8.95312", \
            "6.62076, 6.62603, 6.62069, 6.69463, 7.00599, 7.84807, 10.3696" \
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
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.151, 57.937, 63.9364, 73.2863, 88.1042, 113.393, 161.008", \
            "55.7118, 59.4965, 65.4959, 74.8457, 89.6632, 114.953, 162.567", \
            "58.8445, 62.6298, 68.6292, 77.9788, 92.7966, 118.086, 165.701", \
            "65.1258, 68.9122, 74.912, 84.2613, 99.0803, 124.371, 171.986", \
            "76.1927, 79.9776, 85.9741, 95.3181, 110.136, 135.429, 183.047", \
            "92.6316, 96.4158, 102.408, 111.75, 126.568, 151.865, 199.487", \
            "115.369, 119.154, 125.141, 134.465, 149.282, 174.586, 222.221" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.2448, 22.6497, 30.237, 43.2584, 67.6136, 116.511, 216.605", \
            "18.2387, 22.6393, 30.2253, 43.2496, 67.6112, 116.511, 216.604", \
            "18.2481, 22.6451, 30.2245, 43.2553, 67.6109, 116.512, 216.605", \
            "18.2584, 22.6523, 30.241, 43.2655, 67.6178, 116.514, 216.606", \
            "18.2625, 22.657, 30.2427, 43.2729, 67.6237, 116.516, 216.607", \
            "18.3313, 22.7575, 30.3314, 43.3413, 67.6728, 116.545, 216.616", \
            "18.5651, 22.9242, 30.4813, 43.4601, 67.7532, 116.594, 216.648" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "60.5209, 64.4977, 70.831, 80.6273, 94.9119, 117.916, 159.097", \
            "62.0698, 66.0467, 72.3801, 82.1751, 96.4613, 119.465, 160.646", \
            "65.2037, 69.1806, 75.5134, 85.3085, 99.5944, 122.598, 163.78", \
            "71.4721, 75.4487, 81.7811, 91.5769, 105.862, 128.866, 170.047", \
            "82.3497, 86.3267, 92.6606, 102.457, 116.742, 139.746, 180.929", \
            "98.1103, 102.079, 108.404, 118.193, 132.48, 155.485, 196.669", \
            "119.452, 123.411, 129.73, 139.52, 153.81, 176.819, 218.002" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.6941, 24.6811, 31.5596, 42.3879, 61.6933, 99.1174, 175.602", \
            "20.6788, 24.6688, 31.5584, 42.3931, 61.6895, 99.1171, 175.602", \
            "20.6841, 24.6706, 31.5597, 42.3905, 61.6914, 99.1184, 175.602", \
            "20.6899, 24.68, 31.562, 42.3892, 61.6938, 99.1187, 175.602", \
            "20.7034, 24.6868, 31.5616, 42.39, 61.6968, 99.1207, 175.605", \
            "20.6869, 24.6567, 31.5408, 42.3816, 61.683, 99.1155, 175.604", \
            "20.6262, 24.621, 31.521, 42.3741, 61.6969, 99.1265, 175.603" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "2.34942, 2.43244, 2.54663, 2.70891, 2.90519, 3.3408, 4.39792", \
            "2.37619, 2.45759, 2.57056, 2.73187, 2.92654, 3.35936, 4.41223", \
            "2.43444, 2.51402, 2.62449, 2.78242, 2.97352, 3.4007, 4.4437", \
            "2.61522, 2.68989, 2.79348, 2.94245, 3.12418, 3.53314, 4.54611", \
            "3.33756, 3.39788, 3.48277, 3.60563, 3.75677, 4.10383, 5.00253", \
            "5.29101, 5.33037, 5.3889, 5.47054, 5.56951, 5.80893, 6.47601", \
            "9.20113, 9.22501, 9.2587, 9.30847, 9.37, 9.51528, 9.93916" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.681466, 0.730173, 0.84309, 0.985603, 1.49531, 2.72084, 5.31417", \
            "0.680032, 0.73518, 0.839308, 0.990937, 1.49633, 2.72205, 5.31536", \
            "0.687466, 0.733789, 0.841487, 0.98699, 1.49826, 2.72174, 5.31625", \
            "0.685399, 0.732114, 0.845265, 0.983715, 1.4957, 2.72085, 5.31466", \
            "0.684876, 0.727942, 0.843964, 0.98158, 1.49578, 2.72093, 5.315", \
            "0.666612, 0.720931, 0.832283, 0.982545, 1.48919, 2.71878, 5.31335", \
            "0.652118, 0.682309, 0.793003, 0.954561, 1.4842, 2.71652, 5.31343" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "2.69881, 2.80184, 2.97057, 3.13644, 3.29023, 3.66088, 4.455", \
            "2.72119, 2.82347, 2.99018, 3.1552, 3.30847, 3.67716, 4.46829", \
            "2.77068, 2.87149, 3.0357, 3.19831, 3.34954, 3.7143, 4.49889", \
            "2.92769, 3.02305, 3.17956, 3.33508, 3.48063, 3.83316, 4.59763", \
            "3.57611, 3.65481, 3.786, 3.91896, 4.04363, 4.35128, 5.03812", \
            "5.37922, 5.43073, 5.52215, 5.61925, 5.71072, 5.93404, 6.45527", \
            "9.12714, 9.16148, 9.2187, 9.27907, 9.33578, 9.47528, 9.80919" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.11809, 1.23079, 1.20389, 1.16482, 1.3692, 2.01223, 3.7508", \
            "1.105, 1.22666, 1.19722, 1.15593, 1.37221, 2.00926, 3.75285", \
            "1.10948, 1.23183, 1.19682, 1.16121, 1.37384, 2.00838, 3.75381", \
            "1.11672, 1.23185, 1.20269, 1.16703, 1.36876, 2.01168, 3.75115", \
            "1.11245, 1.22913, 1.20423, 1.16308, 1.36865, 2.01236, 3.7504", \
            "1.10138, 1.2237, 1.19214, 1.1542, 1.37284, 2.01243, 3.75079", \
            "1.12125, 1.23094, 1.2145, 1.17631, 1.3738, 2.0128, 3.75106" \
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
            "1.32893, 1.32413, 1.32636, 1.33614, 1.35101, 1.36468, 1.37355", \
            "1.32536, 1.3208, 1.32285, 1.33291, 1.34779, 1.36096, 1.37012", \
            "1.31917, 1.31461, 1.31655, 1.32661, 1.34149, 1.35494, 1.36395", \
            "1.31141, 1.30681, 1.30873, 1.31872, 1.33359, 1.34708, 1.35624", \
            "1.31046, 1.30579, 1.30747, 1.31696, 1.33157, 1.34531, 1.35482", \
            "1.32655, 1.32134, 1.32221, 1.33056, 1.34448, 1.35849, 1.36872", \
            "1.37809, 1.37193, 1.37137, 1.37798, 1.39076, 1.40481, 1.41597" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.46266, 1.44685, 1.43884, 1.44227, 1.45256, 1.46311, 1.47153", \
            "1.4587, 1.44268, 1.43462, 1.43815, 1.44836, 1.45909, 1.46737", \
            "1.45224, 1.43625, 1.42821, 1.43175, 1.44196, 1.45265, 1.46087", \
            "1.44681, 1.43079, 1.42278, 1.42635, 1.43654, 1.44724, 1.45542", \
            "1.45077, 1.43472, 1.42672, 1.43031, 1.44046, 1.45108, 1.45925", \
            "1.47188, 1.45576, 1.44772, 1.45114, 1.46117, 1.47184, 1.48015", \
            "1.52661, 1.51037, 1.5021, 1.50531, 1.51519, 1.52591, 1.53448" \
          );
        }
      }
    }
  }
}
