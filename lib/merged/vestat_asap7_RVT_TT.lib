library (vestat_asap7_RVT_TT) {
  /* merged by vestat merge at commit 733619c with uncommitted changes on 2026-12-19 23:08 UTC from BUFx2_ASAP7_75t_R.lib, DFFHQNx1_ASAP7_75t_R.lib, INVx1_ASAP7_75t_R.lib, NAND2xp5_ASAP7_75t_R.lib; each cell's own comment names the run that wrote it */
  comment : "merged by vestat merge at commit 733619c with uncommitted changes on 2026-12-19 23:08 UTC from BUFx2_ASAP7_75t_R.lib, DFFHQNx1_ASAP7_75t_R.lib, INVx1_ASAP7_75t_R.lib, NAND2xp5_ASAP7_75t_R.lib; each cell's own comment names the run that wrote it";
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
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 95.4614;
    leakage_power () {
      when : "!A";
      value : 95.1019;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 95.821;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531201;
      rise_capacitance : 0.531201;
      fall_capacitance : 0.531114;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "15.6527, 17.6671, 21.105, 27.298, 39.18, 62.6792, 109.548", \
            "17.1823, 19.1903, 22.6175, 28.814, 40.7018, 64.2064, 111.076", \
            "20.2414, 22.235, 25.6546, 31.8534, 43.7554, 67.2715, 114.148", \
            "25.9663, 27.9814, 31.4052, 37.6064, 49.5179, 73.053, 119.944", \
            "34.4426, 36.6159, 40.1847, 46.4796, 58.4359, 81.9542, 128.845", \
            "46.1635, 48.6432, 52.4842, 58.9074, 70.8594, 94.4389, 141.318", \
            "61.771, 64.7735, 69.2193, 76.0526, 88.0476, 111.487, 158.363" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.06992, 11.0457, 17.1165, 29.553, 54.9288, 106.239, 209.276", \
            "8.02838, 11.0493, 17.0926, 29.5567, 54.9307, 106.237, 209.275", \
            "8.06903, 11.0766, 17.1315, 29.5587, 54.9264, 106.237, 209.275", \
            "8.55597, 11.4749, 17.398, 29.7061, 54.9856, 106.248, 209.275", \
            "10.0924, 12.865, 18.5714, 30.5185, 55.4463, 106.454, 209.311", \
            "12.7691, 15.443, 20.6921, 32.0491, 56.4444, 106.959, 209.599", \
            "16.9035, 19.7493, 24.7124, 35.1517, 58.3554, 107.984, 210.074" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.0332, 18.9999, 22.2115, 27.7116, 37.8683, 57.6828, 97.1067", \
            "18.571, 20.5315, 23.7411, 29.2465, 39.4058, 59.2227, 98.6465", \
            "21.6986, 23.6494, 26.8542, 32.3649, 42.5345, 62.3592, 101.788", \
            "27.8486, 29.8033, 33.0143, 38.5358, 48.723, 68.5621, 108.002", \
            "37.3989, 39.5574, 42.9921, 48.7091, 58.9775, 78.7998, 118.228", \
            "50.5438, 53.0155, 56.8379, 62.9009, 73.3881, 93.3289, 132.732", \
            "68.0829, 71.0076, 75.4514, 82.164, 93.0632, 113.032, 152.432" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.71067, 10.1423, 14.9184, 24.5425, 44.1372, 83.9722, 164.385", \
            "7.68336, 10.1087, 14.9204, 24.5448, 44.1381, 83.967, 164.385", \
            "7.69915, 10.1298, 14.9196, 24.559, 44.1423, 83.9695, 164.384", \
            "8.09879, 10.4524, 15.1514, 24.6655, 44.1873, 83.9869, 164.387", \
            "9.8596, 12.1268, 16.6563, 25.8094, 44.8859, 84.3066, 164.448", \
            "12.7081, 15.0384, 19.3599, 28.0917, 46.5826, 85.3276, 164.963", \
            "17.1262, 19.5278, 23.8038, 32.0911, 49.5756, 87.2519, 165.985" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.579685, 0.611436, 0.66912, 0.788143, 1.06711, 1.7003, 3.0524", \
            "0.646668, 0.677569, 0.731397, 0.843178, 1.10738, 1.72574, 3.06678", \
            "0.787958, 0.817586, 0.866641, 0.963251, 1.20184, 1.78729, 3.10187", \
            "1.27679, 1.28512, 1.30865, 1.37784, 1.55833, 2.05137, 3.26928", \
            "2.46754, 2.47317, 2.48546, 2.52218, 2.60865, 2.94243, 3.90796", \
            "4.68532, 4.69612, 4.70821, 4.73011, 4.79064, 4.9893, 5.60853", \
            "8.80139, 8.8218, 8.84687, 8.87163, 8.90138, 9.00434, 9.38403" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.166724, 0.246129, 0.375116, 0.721501, 1.36777, 2.67934, 5.27986", \
            "0.142638, 0.204873, 0.375228, 0.705579, 1.37747, 2.68342, 5.28046", \
            "0.167992, 0.223323, 0.376694, 0.714049, 1.37427, 2.68135, 5.27951", \
            "0.0892584, 0.161875, 0.343488, 0.69285, 1.37077, 2.68132, 5.28088", \
            "0.0418956, 0.116816, 0.31958, 0.650981, 1.34827, 2.67237, 5.27304", \
            "0.129654, 0.114245, 0.235901, 0.593836, 1.30826, 2.65458, 5.27905", \
            "0.292056, 0.32812, 0.295974, 0.500119, 1.20933, 2.61218, 5.27114" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.695296, 0.732405, 0.79107, 0.88811, 1.08583, 1.54992, 2.59434", \
            "0.756942, 0.793881, 0.850583, 0.943723, 1.13343, 1.5831, 2.61421", \
            "0.889346, 0.924756, 0.977106, 1.06135, 1.23336, 1.65585, 2.6585", \
            "1.28587, 1.30712, 1.34552, 1.41332, 1.55321, 1.91244, 2.83221", \
            "2.45523, 2.46073, 2.47299, 2.50126, 2.55956, 2.80735, 3.52073", \
            "4.60263, 4.61324, 4.63039, 4.65425, 4.7045, 4.85045, 5.28671", \
            "8.49043, 8.51376, 8.54639, 8.58724, 8.63173, 8.71596, 8.9901" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.188425, 0.226439, 0.300824, 0.517587, 0.977051, 1.894, 3.71459", \
            "0.20217, 0.221754, 0.314409, 0.522729, 0.976152, 1.89245, 3.71556", \
            "0.18682, 0.21793, 0.310978, 0.512897, 0.976722, 1.89292, 3.71582", \
            "0.104335, 0.10366, 0.246083, 0.500986, 0.968427, 1.89151, 3.71432", \
            "0.032776, 0.0720469, 0.206633, 0.431236, 0.923748, 1.8698, 3.70653", \
            "0.165076, 0.151338, 0.186506, 0.377936, 0.875729, 1.83429, 3.69378", \
            "0.507383, 0.498151, 0.471877, 0.461116, 0.80311, 1.76671, 3.66376" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.332323, 0.346578, 0.363193, 0.378196, 0.386987, 0.3919, 0.394189", \
            "0.327033, 0.340165, 0.356333, 0.371552, 0.381289, 0.386581, 0.389082", \
            "0.31955, 0.33077, 0.34551, 0.36138, 0.37328, 0.380354, 0.38384", \
            "0.307771, 0.315977, 0.328259, 0.343304, 0.35722, 0.366987, 0.372444", \
            "0.311049, 0.315867, 0.324747, 0.337188, 0.351715, 0.363914, 0.371917", \
            "0.331878, 0.332231, 0.336554, 0.345809, 0.358762, 0.371969, 0.382402", \
            "0.391566, 0.385782, 0.383953, 0.387734, 0.396802, 0.409057, 0.420812" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.645114, 0.658889, 0.674642, 0.687884, 0.69585, 0.700107, 0.70196", \
            "0.640013, 0.653073, 0.668888, 0.682186, 0.6905, 0.694992, 0.697329", \
            "0.631599, 0.643097, 0.657826, 0.671839, 0.681945, 0.687706, 0.690673", \
            "0.624484, 0.633073, 0.645876, 0.660363, 0.672775, 0.680982, 0.685601", \
            "0.628687, 0.633266, 0.642696, 0.656046, 0.669711, 0.68041, 0.687193", \
            "0.655078, 0.653807, 0.658259, 0.668171, 0.681096, 0.693321, 0.702278", \
            "0.725767, 0.714629, 0.710972, 0.714991, 0.724697, 0.736596, 0.747031" \
          );
        }
      }
    }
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
            "0.979666, 0.995088, 1.00624, 1.00426, 0.972869, 0.88323, 0.682394", \
            "0.975489, 0.989658, 1.00066, 0.999342, 0.9687, 0.879598, 0.679163", \
            "0.96978, 0.982253, 0.992474, 0.992162, 0.963215, 0.875294, 0.675479", \
            "0.967351, 0.977025, 0.985942, 0.987483, 0.961916, 0.876958, 0.679054", \
            "0.976946, 0.982806, 0.989803, 0.994322, 0.977424, 0.901447, 0.709614", \
            "0.999425, 1.00323, 1.00896, 1.01577, 1.01291, 0.960453, 0.788985", \
            "1.05213, 1.05562, 1.06124, 1.06818, 1.07395, 1.05776, 0.940277" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.889332, 0.926055, 0.958255, 0.974023, 0.980829, 0.984484, 0.98722", \
            "0.886168, 0.922707, 0.953364, 0.968881, 0.97567, 0.979387, 0.982126", \
            "0.883992, 0.917688, 0.945905, 0.960622, 0.967304, 0.971051, 0.973871", \
            "0.886524, 0.912896, 0.936337, 0.949447, 0.955935, 0.959699, 0.962738", \
            "0.905887, 0.920811, 0.935766, 0.946134, 0.95248, 0.956392, 0.959786", \
            "0.93546, 0.940469, 0.948516, 0.956756, 0.963142, 0.967251, 0.971293", \
            "0.982196, 0.984572, 0.990543, 0.998134, 1.0048, 1.00949, 1.01414" \
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 36.4353;
    leakage_power () {
      when : "!A";
      value : 35.3336;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 37.5369;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.614944;
      rise_capacitance : 0.614817;
      fall_capacitance : 0.614944;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.67767, 9.68808, 15.5916, 27.3039, 50.6594, 97.3332, 190.649", \
            "8.2496, 11.2656, 17.1976, 28.937, 52.3155, 99.0013, 192.325", \
            "11.2726, 14.4335, 20.3756, 32.1465, 55.5566, 102.265, 195.601", \
            "15.6503, 20.1604, 26.7764, 38.5672, 62.0121, 108.753, 202.113", \
            "21.6576, 28.2908, 37.8507, 51.4465, 74.9395, 121.722, 215.118", \
            "29.637, 39.3357, 53.4255, 73.1752, 100.782, 147.674, 241.129", \
            "40.1881, 53.9782, 74.4921, 103.607, 143.793, 199.445, 293.14" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.9022, 15.2665, 28.0314, 53.5785, 104.683, 206.897, 411.325", \
            "9.39833, 15.4252, 28.024, 53.5761, 104.683, 206.896, 411.325", \
            "11.3641, 16.8139, 28.6633, 53.6026, 104.683, 206.896, 411.325", \
            "16.344, 21.1394, 31.8145, 55.2439, 104.847, 206.896, 411.325", \
            "23.9333, 30.5701, 40.7804, 61.9316, 108.454, 207.343, 411.325", \
            "35.3144, 44.9424, 59.0476, 80.0649, 122.202, 214.919, 412.356", \
            "52.2569, 66.367, 86.8888, 116.023, 158.659, 242.79, 427.878" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.95683, 8.47128, 13.4237, 23.2628, 42.8963, 82.1033, 160.387", \
            "7.48366, 10.0278, 15.0079, 24.869, 44.5183, 83.7346, 162.026", \
            "10.2278, 13.1217, 18.1279, 28.0183, 47.6915, 86.9247, 165.229", \
            "14.0728, 18.2407, 24.353, 34.3071, 54.0082, 93.2676, 171.595", \
            "19.3401, 25.3877, 34.1809, 46.7358, 66.6498, 105.945, 184.311", \
            "26.3156, 35.0725, 47.8747, 66.0054, 91.4832, 131.316, 209.742", \
            "35.3019, 47.8361, 66.3603, 92.7742, 129.624, 180.961, 260.604" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.98855, 11.8908, 21.8226, 41.7155, 81.5021, 161.083, 320.249", \
            "7.53476, 12.1752, 21.8374, 41.7154, 81.5004, 161.081, 320.248", \
            "9.54651, 13.6543, 22.6809, 41.8463, 81.5013, 161.081, 320.248", \
            "13.7759, 17.9282, 25.9742, 43.8088, 81.9133, 161.082, 320.249", \
            "20.2939, 25.8968, 34.787, 50.8156, 86.1801, 162.08, 320.249", \
            "30.6525, 38.4569, 50.2623, 68.4036, 100.539, 170.98, 322.457", \
            "47.0359, 58.2439, 74.749, 99.0117, 135.693, 200.046, 340.637" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.268015, 0.396857, 0.648865, 1.14701, 2.141, 4.12411, 8.08981", \
            "0.319265, 0.451865, 0.70734, 1.20907, 2.20239, 4.18709, 8.15316", \
            "0.523947, 0.568176, 0.825413, 1.32973, 2.32541, 4.31168, 8.27856", \
            "1.00198, 1.02242, 1.07029, 1.57147, 2.5707, 4.5585, 8.52701", \
            "1.88014, 1.95747, 2.01496, 2.0769, 3.06205, 5.0516, 9.02265", \
            "3.45807, 3.66648, 3.86114, 3.99737, 4.11092, 6.04241, 10.0131", \
            "6.39367, 6.76088, 7.23034, 7.66395, 7.96053, 8.17938, 12.0028" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.30823, 0.554685, 1.00153, 1.92638, 3.76735, 7.4516, 14.8203", \
            "0.226814, 0.48078, 1.00719, 1.92471, 3.76735, 7.45155, 14.8204", \
            "0.0782882, 0.330853, 0.853062, 1.88186, 3.7675, 7.45185, 14.8205", \
            "0.0596454, 0.107913, 0.60021, 1.61258, 3.6502, 7.45165, 14.8204", \
            "0.344326, 0.234297, 0.227478, 1.13012, 3.12865, 7.18815, 14.8202", \
            "0.866953, 0.805423, 0.598106, 0.502448, 2.20944, 6.16643, 14.2652", \
            "1.55339, 1.7872, 1.73363, 1.3324, 1.07072, 4.36402, 12.2405" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.234138, 0.334536, 0.538488, 0.939601, 1.73844, 3.33384, 6.51885", \
            "0.286304, 0.397169, 0.599921, 1.00332, 1.80371, 3.39938, 6.58459", \
            "0.524175, 0.519852, 0.723709, 1.1297, 1.93133, 3.5282, 6.71426", \
            "1.00847, 1.02608, 1.0318, 1.38085, 2.1845, 3.78374, 6.97126", \
            "1.9141, 1.97912, 2.02637, 2.05243, 2.69303, 4.29298, 7.48359", \
            "3.59609, 3.75945, 3.91537, 4.02479, 4.08537, 5.31668, 8.50635", \
            "6.76273, 7.07065, 7.44034, 7.78362, 8.02044, 8.15042, 10.562" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.20384, 0.38147, 0.704585, 1.35169, 2.64158, 5.2242, 10.3886", \
            "0.114128, 0.298325, 0.686285, 1.34669, 2.64152, 5.2241, 10.389", \
            "0.0242931, 0.16524, 0.545462, 1.27077, 2.64092, 5.22495, 10.3889", \
            "0.022737, 0.0431955, 0.298636, 1.01479, 2.46813, 5.2241, 10.389", \
            "0.136239, 0.110244, 0.0472323, 0.551634, 1.95967, 4.8544, 10.3885", \
            "0.353218, 0.358355, 0.291872, 0.183207, 1.068, 3.85123, 9.62231", \
            "0.559531, 0.726528, 0.786179, 0.674849, 0.447175, 2.11182, 7.63909" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.235454, 0.242307, 0.24716, 0.249916, 0.241304, 0.184704, 0.00862498", \
            "0.230318, 0.237974, 0.245438, 0.250174, 0.243239, 0.188109, 0.0133822", \
            "0.225792, 0.232108, 0.239972, 0.246816, 0.242659, 0.190223, 0.0175676", \
            "0.228656, 0.229783, 0.23461, 0.241438, 0.240015, 0.191926, 0.0233521", \
            "0.240415, 0.237817, 0.236681, 0.23881, 0.237773, 0.195464, 0.0340047", \
            "0.275566, 0.266982, 0.257769, 0.250365, 0.243759, 0.206759, 0.0563059", \
            "0.357542, 0.341441, 0.320923, 0.298335, 0.277018, 0.24006, 0.105069" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0476542, -0.0414169, -0.0379668, -0.0350178, -0.0342422, -0.0334453, -0.0328837", \
            "-0.055493, -0.0478388, -0.0419111, -0.0374682, -0.0352762, -0.0337438, -0.0326411", \
            "-0.0629277, -0.055794, -0.0482093, -0.0417507, -0.0376624, -0.0348432, -0.032733", \
            "-0.0650287, -0.0611871, -0.054825, -0.0473923, -0.0413058, -0.0365639, -0.0326806", \
            "-0.0561329, -0.0573828, -0.0561423, -0.0515563, -0.04533, -0.0387318, -0.0321811", \
            "-0.0253685, -0.0334528, -0.0408139, -0.0449202, -0.0443179, -0.0388811, -0.0297706", \
            "0.0511687, 0.0334514, 0.0129687, -0.00681812, -0.0216977, -0.0268419, -0.0199617" \
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 35.0452;
    leakage_power () {
      when : "!A & !B";
      value : 21.9664;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.7085;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 35.3791;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 50.1269;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.478681;
      rise_capacitance : 0.478681;
      fall_capacitance : 0.478376;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51535;
      rise_capacitance : 0.51519;
      fall_capacitance : 0.51535;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.94283, 14.3854, 23.1847, 40.6868, 75.3836, 143.909, 279.791", \
            "11.5237, 15.9914, 24.8148, 42.3425, 77.0769, 145.662, 281.601", \
            "14.7026, 19.1793, 28.0279, 45.5892, 80.3914, 149.095, 285.154", \
            "20.5468, 25.5961, 34.4632, 52.0581, 86.9614, 155.881, 292.185", \
            "28.9831, 36.2592, 47.2289, 65.0097, 100.032, 169.302, 306.093", \
            "40.7369, 51.3405, 67.2546, 90.2962, 126.072, 195.797, 333.469", \
            "57.08, 72.2514, 95.4118, 128.956, 176.318, 248.152, 387.09" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6726, 24.2477, 43.4067, 81.7272, 158.364, 311.608, 618.062", \
            "14.8511, 24.2421, 43.4012, 81.7299, 158.364, 311.608, 618.062", \
            "16.1845, 25.0066, 43.557, 81.7295, 158.364, 311.608, 618.062", \
            "20.3689, 28.3486, 45.6328, 82.2865, 158.364, 311.608, 618.062", \
            "29.3481, 37.4285, 52.9792, 87.0188, 159.829, 311.608, 618.062", \
            "42.9576, 54.3119, 71.5794, 102.37, 169.874, 314.997, 618.062", \
            "62.9482, 79.4443, 103.908, 139.715, 201.213, 335.646, 625.427" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.19041, 13.5493, 22.2257, 39.5251, 73.8647, 141.376, 274.255", \
            "10.4149, 14.7997, 23.4982, 40.815, 75.1761, 142.725, 275.648", \
            "12.6376, 17.0605, 25.7882, 43.1314, 77.5286, 145.147, 278.151", \
            "16.159, 21.3308, 30.3167, 47.7013, 82.162, 149.912, 283.08", \
            "21.3716, 28.0277, 38.7095, 56.8171, 91.3891, 159.382, 292.876", \
            "28.1633, 37.5736, 51.667, 73.4692, 109.759, 178.183, 312.315", \
            "36.2166, 49.8044, 69.8262, 98.9119, 142.983, 215.361, 350.709" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9207, 21.8551, 39.7514, 75.5701, 147.206, 290.481, 577.034", \
            "13.0994, 21.8749, 39.7537, 75.571, 147.206, 290.481, 577.033", \
            "14.0611, 22.5477, 39.9994, 75.57, 147.206, 290.48, 577.033", \
            "17.0697, 24.8345, 41.5275, 76.232, 147.21, 290.481, 577.034", \
            "22.8648, 31.1286, 46.6557, 79.6041, 148.731, 290.577, 577.034", \
            "33.4297, 42.8149, 59.46, 90.4695, 155.9, 293.905, 577.379", \
            "51.3483, 63.1007, 82.6171, 116.228, 178.203, 308.748, 584.586" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.503883, 0.736682, 1.19404, 2.10727, 3.91607, 7.4975, 14.6304", \
            "0.57305, 0.806287, 1.26891, 2.18243, 3.99421, 7.57832, 14.7131", \
            "0.716523, 0.951359, 1.41596, 2.3329, 4.14893, 7.73877, 14.8773", \
            "1.24769, 1.26876, 1.71108, 2.63226, 4.45448, 8.05494, 15.2021", \
            "2.37428, 2.44121, 2.48973, 3.23136, 5.06026, 8.67915, 15.8453", \
            "4.39625, 4.61808, 4.81056, 4.93956, 6.27264, 9.90965, 17.1131", \
            "7.98286, 8.49938, 9.07026, 9.53995, 9.83686, 12.3547, 19.6006" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.639124, 1.06883, 1.92228, 3.6194, 7.0077, 13.7889, 27.3467", \
            "0.583381, 1.06597, 1.92224, 3.61636, 7.00865, 13.7883, 27.3468", \
            "0.393623, 0.877502, 1.81834, 3.61626, 7.008, 13.7884, 27.3469", \
            "0.146256, 0.573702, 1.50175, 3.37468, 7.0082, 13.7883, 27.3468", \
            "0.296007, 0.208191, 0.948732, 2.75014, 6.46784, 13.7877, 27.3465", \
            "0.924528, 0.792944, 0.526793, 1.73908, 5.26566, 12.6512, 27.3234", \
            "1.95139, 2.04179, 1.80354, 1.2407, 3.33343, 10.2965, 25.0068" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.293471, 0.45663, 0.786561, 1.44892, 2.76943, 5.38476, 10.5995", \
            "0.35924, 0.51002, 0.825929, 1.47937, 2.79517, 5.4082, 10.622", \
            "0.547786, 0.644145, 0.922531, 1.5443, 2.84035, 5.44352, 10.6521", \
            "1.04867, 1.07391, 1.20488, 1.74215, 2.96942, 5.5318, 10.7178", \
            "2.01373, 2.04424, 2.09551, 2.32794, 3.37608, 5.79777, 10.8972", \
            "3.8133, 3.92302, 4.02024, 4.1347, 4.57191, 6.63131, 11.4395", \
            "7.1571, 7.42348, 7.71365, 7.96076, 8.2099, 9.05612, 13.131" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.307788, 0.569267, 1.0622, 2.04269, 4.00709, 7.939, 15.8019", \
            "0.284693, 0.562796, 1.05956, 2.04175, 4.00678, 7.93941, 15.8016", \
            "0.240168, 0.513471, 1.01947, 2.04074, 4.00679, 7.93914, 15.8018", \
            "0.167375, 0.397084, 0.924405, 1.95762, 3.99355, 7.93902, 15.8019", \
            "0.0730823, 0.27096, 0.705196, 1.75693, 3.82448, 7.88587, 15.8018", \
            "0.0834876, 0.187831, 0.486972, 1.33042, 3.4035, 7.54808, 15.67", \
            "0.328607, 0.407033, 0.525688, 0.980367, 2.58669, 6.70042, 14.9784" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.31133, 13.8284, 22.6755, 40.2072, 74.9184, 143.454, 279.343", \
            "10.7877, 15.3544, 24.2586, 41.8364, 76.6015, 145.203, 281.151", \
            "13.8776, 18.4378, 27.3867, 45.029, 79.8847, 148.613, 284.681", \
            "19.2866, 24.7421, 33.7102, 51.4097, 86.3955, 155.353, 291.664", \
            "26.9164, 34.79, 46.2726, 64.2462, 99.3747, 168.702, 305.491", \
            "37.4589, 48.9421, 65.6355, 89.2795, 125.298, 195.103, 332.761", \
            "51.9962, 68.4295, 92.7528, 127.23, 175.261, 247.356, 386.291" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2569, 22.838, 41.9801, 80.2737, 156.878, 310.084, 616.496", \
            "13.3939, 22.8267, 41.9763, 80.2778, 156.878, 310.083, 616.495", \
            "14.8204, 23.5615, 42.0803, 80.2778, 156.878, 310.083, 616.496", \
            "19.2939, 27.0277, 44.1564, 80.777, 156.878, 310.084, 616.495", \
            "28.2761, 36.4524, 51.6537, 85.5021, 158.274, 310.083, 616.495", \
            "41.502, 53.1632, 70.6142, 101.031, 168.323, 313.414, 616.495", \
            "61.065, 77.9938, 102.773, 138.738, 199.858, 334.076, 623.842" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.13837, 13.5391, 22.2418, 39.5546, 73.8971, 141.401, 274.267", \
            "10.5117, 14.9576, 23.6969, 41.0402, 75.4094, 142.953, 275.862", \
            "13.3278, 17.7943, 26.5742, 43.955, 78.3719, 145.992, 278.987", \
            "17.8575, 23.4487, 32.366, 49.7834, 84.269, 152.029, 285.195", \
            "23.9235, 31.8191, 43.5295, 61.5084, 96.0713, 164.066, 297.56", \
            "31.7323, 42.9594, 59.6034, 83.6506, 119.734, 188.071, 322.172", \
            "41.3311, 57.1466, 80.8217, 115.086, 163.85, 235.901, 371.027" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9239, 21.8596, 39.7524, 75.5703, 147.206, 290.481, 577.034", \
            "13.0837, 21.8566, 39.7577, 75.5705, 147.205, 290.48, 577.033", \
            "14.6056, 22.7459, 39.9318, 75.5705, 147.206, 290.481, 577.033", \
            "19.0344, 26.2832, 42.2171, 76.2557, 147.204, 290.481, 577.034", \
            "26.3995, 35.1234, 49.7805, 81.3029, 148.982, 290.481, 577.033", \
            "38.0859, 49.099, 66.8932, 96.8762, 159.615, 294.712, 577.072", \
            "56.7469, 71.5922, 94.5521, 130.607, 191.118, 316.58, 586.688" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.464961, 0.702865, 1.16881, 2.08269, 3.89331, 7.4756, 14.6092", \
            "0.525527, 0.771107, 1.23787, 2.15742, 3.97067, 7.55625, 14.6919", \
            "0.661731, 0.905362, 1.37968, 2.30401, 4.12369, 7.71529, 14.8553", \
            "1.24543, 1.25034, 1.66492, 2.59572, 4.42502, 8.02889, 15.1781", \
            "2.35345, 2.43556, 2.49133, 3.18645, 5.02438, 8.64862, 15.8172", \
            "4.34385, 4.59848, 4.80881, 4.94274, 6.22886, 9.87237, 17.079", \
            "7.91218, 8.46935, 9.06907, 9.54719, 9.84349, 12.3114, 19.5603" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.57577, 0.99985, 1.84947, 3.54561, 6.93285, 13.7124, 27.2686", \
            "0.499139, 1.0035, 1.8507, 3.54368, 6.93445, 13.712, 27.2687", \
            "0.318981, 0.79852, 1.75954, 3.54324, 6.9336, 13.7122, 27.2688", \
            "0.0474434, 0.496269, 1.42883, 3.30573, 6.9334, 13.7118, 27.2687", \
            "0.308955, 0.144491, 0.871371, 2.67596, 6.39946, 13.7118, 27.2685", \
            "0.931248, 0.798726, 0.498629, 1.65718, 5.18656, 12.5791, 27.2479", \
            "1.82348, 1.97004, 1.75807, 1.21664, 3.24172, 10.2136, 24.9266" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.341879, 0.513009, 0.849024, 1.51509, 2.83718, 5.45243, 10.6661", \
            "0.397445, 0.571875, 0.909433, 1.57697, 2.90029, 5.51587, 10.7296", \
            "0.518573, 0.691796, 1.03027, 1.69962, 3.02426, 5.64154, 10.8551", \
            "1.02882, 1.04492, 1.27575, 1.94591, 3.2725, 5.89215, 11.1055", \
            "1.95554, 2.01188, 2.05373, 2.44769, 3.77251, 6.39512, 11.6077", \
            "3.67807, 3.83253, 3.97247, 4.07051, 4.78987, 7.4084, 12.6197", \
            "6.93505, 7.22569, 7.57773, 7.88955, 8.10358, 9.46863, 14.6624" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.317986, 0.568793, 1.06228, 2.04255, 4.00673, 7.9389, 15.8019", \
            "0.264111, 0.571953, 1.05977, 2.04112, 4.00785, 7.93918, 15.8018", \
            "0.151497, 0.417808, 0.975017, 2.04247, 4.00803, 7.93876, 15.8018", \
            "0.156054, 0.224964, 0.735717, 1.84315, 4.00673, 7.93932, 15.8018", \
            "0.164763, 0.1971, 0.407213, 1.38388, 3.57084, 7.92957, 15.8017", \
            "0.373666, 0.389279, 0.414403, 0.785204, 2.68114, 7.01576, 15.696", \
            "0.607441, 0.795108, 0.870663, 0.874409, 1.56199, 5.28261, 13.8741" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.268047, 0.269976, 0.270249, 0.244162, 0.0427853, -0.661475, -2.38577", \
            "0.265663, 0.268687, 0.27045, 0.246123, 0.048358, -0.651953, -2.37354", \
            "0.261944, 0.2655, 0.268407, 0.247208, 0.0567612, -0.635258, -2.35134", \
            "0.260853, 0.262811, 0.265567, 0.248634, 0.0713988, -0.604117, -2.30866", \
            "0.267459, 0.266264, 0.26601, 0.253122, 0.0983604, -0.545213, -2.22574", \
            "0.290324, 0.284583, 0.278703, 0.267232, 0.147718, -0.435332, -2.06598", \
            "0.348464, 0.336542, 0.321386, 0.304045, 0.230506, -0.238579, -1.7635" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.026466, -0.0242529, -0.0234218, -0.022263, -0.0217762, -0.0202127, -0.0184313", \
            "-0.0295403, -0.0265368, -0.0246219, -0.0230097, -0.0215109, -0.0184577, -0.0149504", \
            "-0.0335954, -0.0300159, -0.026954, -0.0244393, -0.021362, -0.0154112, -0.00845843", \
            "-0.0365638, -0.0335266, -0.029983, -0.0264683, -0.0209673, -0.00958048, 0.00422525", \
            "-0.0347089, -0.0337512, -0.0316262, -0.0282479, -0.0198703, 0.000951306, 0.0281707", \
            "-0.0194595, -0.0228415, -0.0252627, -0.0254022, -0.016011, 0.0186382, 0.071013", \
            "0.029842, 0.0178136, 0.00533958, -0.00482281, -0.00151939, 0.046283, 0.140589" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.230592, 0.237152, 0.240639, 0.217425, 0.0201394, -0.679632, -2.40045", \
            "0.223394, 0.232049, 0.238547, 0.218267, 0.0252725, -0.670214, -2.38825", \
            "0.215163, 0.223916, 0.232589, 0.216912, 0.0323216, -0.654458, -2.36685", \
            "0.211572, 0.216657, 0.224675, 0.214293, 0.0443394, -0.625077, -2.3258", \
            "0.217492, 0.217517, 0.220383, 0.213435, 0.0670712, -0.569153, -2.24557", \
            "0.241252, 0.235426, 0.230447, 0.222319, 0.110619, -0.463651, -2.0897", \
            "0.300597, 0.28787, 0.272453, 0.25595, 0.186912, -0.27274, -1.79156" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0309347, -0.0268404, -0.0248253, -0.0229552, -0.0221189, -0.0203601, -0.018484", \
            "-0.0366786, -0.0310955, -0.0272438, -0.0243999, -0.0222162, -0.0187863, -0.0150906", \
            "-0.0433764, -0.0371179, -0.0314538, -0.0270048, -0.022722, -0.0160795, -0.00877043", \
            "-0.0473534, -0.0427306, -0.0367353, -0.0307563, -0.023399, -0.0108336, 0.00361478", \
            "-0.043499, -0.0429064, -0.0398974, -0.0344938, -0.0238563, -0.00125982, 0.0270433", \
            "-0.0235419, -0.0288083, -0.0325993, -0.0326673, -0.0217044, 0.015026, 0.0690238", \
            "0.0301188, 0.0164528, 0.00170762, -0.0105633, -0.0078708, 0.04114, 0.137292" \
          );
        }
      }
    }
  }
}
