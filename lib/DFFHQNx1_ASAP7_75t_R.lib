library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit 072a868 on 2026-12-19 23:00 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin) */
  comment : "written by vestat char at commit 072a868 on 2026-12-19 23:00 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin)";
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
    cell_leakage_power : 161.643;
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 180.68;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 152.721;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 161.57;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 173.758;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 170.976;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 146.769;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 145.772;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 160.894;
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
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.544881;
      rise_capacitance : 0.544724;
      fall_capacitance : 0.544881;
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
            "50.3753, 55.4401, 63.6714, 77.3345, 101.614, 148.556, 241.9", \
            "53.4052, 58.47, 66.7014, 80.3649, 104.644, 151.586, 244.93", \
            "59.057, 64.123, 72.3546, 86.0189, 110.296, 157.239, 250.584", \
            "67.8132, 72.8827, 81.1163, 94.7806, 119.059, 166.002, 259.349", \
            "80.1776, 85.2506, 93.4849, 107.148, 131.424, 178.367, 271.716", \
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
            "18.5479, 25.6047, 38.1621, 62.2318, 110.992, 210.623, 413.038", \
            "18.5569, 25.6168, 38.1838, 62.2612, 111.015, 210.636, 413.037" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.119, 53.6478, 62.3656, 75.3446, 96.9401, 137.02, 215.793", \
            "49.6536, 55.1801, 63.8995, 76.8771, 98.4736, 138.553, 217.327", \
            "52.7019, 58.2296, 66.9497, 79.9281, 101.525, 141.605, 220.38", \
            "58.4371, 63.9635, 72.6849, 85.6681, 107.265, 147.346, 226.125", \
            "67.4011, 72.92, 81.6384, 94.6233, 116.226, 156.309, 235.092", \
            "80.1167, 85.6316, 94.3507, 107.347, 128.963, 169.051, 247.842", \
            "97.949, 103.443, 112.146, 125.142, 146.762, 186.859, 265.664" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.7146, 26.1249, 36.4349, 55.2133, 92.3376, 168.861, 326.347", \
            "19.7328, 26.1036, 36.4364, 55.2203, 92.3367, 168.86, 326.347", \
            "19.7288, 26.1251, 36.4458, 55.2177, 92.3387, 168.86, 326.348", \
            "19.7686, 26.1391, 36.4622, 55.2311, 92.345, 168.864, 326.348", \
            "19.7764, 26.1499, 36.4754, 55.238, 92.3478, 168.864, 326.348", \
            "19.8296, 26.2279, 36.5331, 55.2888, 92.3795, 168.883, 326.354", \
            "19.8638, 26.2757, 36.5678, 55.3044, 92.3831, 168.885, 326.361" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.82954, 1.96668, 2.18672, 2.51208, 3.30243, 5.11823, 8.97288", \
            "1.85247, 1.98809, 2.20546, 2.52923, 3.31511, 5.12642, 8.97769", \
            "1.91034, 2.04189, 2.25476, 2.57184, 3.34806, 5.14787, 8.98992", \
            "2.15787, 2.27556, 2.4681, 2.76092, 3.49535, 5.24465, 9.04591", \
            "3.01882, 3.10414, 3.2482, 3.47624, 4.08396, 5.65416, 9.28928", \
            "5.01048, 5.06264, 5.15268, 5.29774, 5.7163, 6.92581, 10.1139", \
            "9.00726, 9.03694, 9.08819, 9.17256, 9.42055, 10.1994, 12.5842" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.644611, 0.860068, 1.18452, 2.00202, 3.80539, 7.50766, 14.9746", \
            "0.686947, 0.872712, 1.18592, 2.00233, 3.80646, 7.50741, 14.9752", \
            "0.661012, 0.867257, 1.1843, 2.00173, 3.8045, 7.50762, 14.9749", \
            "0.680275, 0.871191, 1.1853, 2.00242, 3.80642, 7.50712, 14.9751", \
            "0.651938, 0.864325, 1.18467, 2.00136, 3.80503, 7.50762, 14.9747", \
            "0.676202, 0.870726, 1.18506, 2.00193, 3.80687, 7.50587, 14.9751", \
            "0.655277, 0.862442, 1.18437, 2.00031, 3.80669, 7.50603, 14.9741" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "2.58949, 2.79989, 2.99725, 3.20435, 3.75194, 5.03299, 7.94853", \
            "2.6064, 2.81523, 3.01272, 3.21781, 3.76336, 5.04154, 7.95386", \
            "2.64548, 2.85175, 3.04606, 3.24896, 3.7902, 5.06164, 7.96695", \
            "2.85312, 3.04488, 3.22789, 3.42065, 3.93904, 5.17459, 8.03964", \
            "3.59996, 3.7558, 3.90833, 4.0697, 4.51508, 5.62615, 8.338", \
            "5.48182, 5.58748, 5.69204, 5.80869, 6.12699, 6.98659, 9.3113", \
            "9.41815, 9.47992, 9.54182, 9.61107, 9.80977, 10.3697, 12.0601" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.06104, 1.03787, 1.06638, 1.47668, 2.5725, 5.20564, 10.4798", \
            "1.04534, 1.03364, 1.06334, 1.48208, 2.57108, 5.20419, 10.4803", \
            "1.05099, 1.03907, 1.06695, 1.47843, 2.57325, 5.20413, 10.4799", \
            "1.04762, 1.03097, 1.06072, 1.48008, 2.56914, 5.20348, 10.4802", \
            "1.03719, 1.0234, 1.06054, 1.47831, 2.56891, 5.20319, 10.48", \
            "1.04249, 1.01829, 1.05756, 1.47319, 2.57055, 5.20349, 10.4788", \
            "1.01157, 0.994036, 1.03579, 1.46158, 2.56446, 5.20318, 10.4793" \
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
            "0.979666, 0.995089, 1.00624, 1.00426, 0.972869, 0.883092, 0.682398", \
            "0.97549, 0.989658, 1.00066, 0.999259, 0.968701, 0.8796, 0.679098", \
            "0.96978, 0.982254, 0.992475, 0.992162, 0.963216, 0.875296, 0.675483", \
            "0.967351, 0.977026, 0.985943, 0.98747, 0.961917, 0.87696, 0.678988", \
            "0.976946, 0.982807, 0.989803, 0.994323, 0.977425, 0.901448, 0.709616", \
            "0.999425, 1.00323, 1.00891, 1.01577, 1.01291, 0.960454, 0.788985", \
            "1.05212, 1.05561, 1.06123, 1.06819, 1.07395, 1.05776, 0.940207" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.889144, 0.926055, 0.958255, 0.974121, 0.980822, 0.984485, 0.987199", \
            "0.887283, 0.922707, 0.953364, 0.968774, 0.97567, 0.979387, 0.982007", \
            "0.883958, 0.917688, 0.945906, 0.96063, 0.967304, 0.971051, 0.973687", \
            "0.886489, 0.912896, 0.936337, 0.949428, 0.955936, 0.9597, 0.962828", \
            "0.90588, 0.920819, 0.935766, 0.946066, 0.95248, 0.956393, 0.959792", \
            "0.935467, 0.940469, 0.948516, 0.956733, 0.963149, 0.967266, 0.971244", \
            "0.982196, 0.98458, 0.990543, 0.998102, 1.0048, 1.00947, 1.01417" \
          );
        }
      }
    }
  }
}
