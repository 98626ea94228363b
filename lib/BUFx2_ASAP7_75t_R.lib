library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit 0579d18 on 2026-12-21 04:34 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit 0579d18 on 2026-12-21 04:34 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
    cell_leakage_power : 98.9351;
    leakage_power () {
      when : "!A";
      value : 101.195;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 96.6749;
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
            "61.771, 64.7734, 69.2193, 76.0526, 88.0476, 111.487, 158.363" \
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
            "21.6986, 23.6494, 26.8542, 32.3649, 42.5346, 62.3592, 101.788", \
            "27.8486, 29.8033, 33.0143, 38.5359, 48.723, 68.5621, 108.002", \
            "37.3989, 39.5574, 42.9921, 48.7091, 58.9775, 78.7998, 118.228", \
            "50.5438, 53.0155, 56.838, 62.9009, 73.3881, 93.3289, 132.732", \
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
            "0.579685, 0.611436, 0.669114, 0.788143, 1.06711, 1.7003, 3.0524", \
            "0.646667, 0.677569, 0.731401, 0.843177, 1.10738, 1.72574, 3.06678", \
            "0.787956, 0.817591, 0.866642, 0.963257, 1.20184, 1.78729, 3.10187", \
            "1.27679, 1.28512, 1.30865, 1.37784, 1.55833, 2.05137, 3.26928", \
            "2.46755, 2.47317, 2.48546, 2.52218, 2.60865, 2.94244, 3.90799", \
            "4.68532, 4.69612, 4.7082, 4.73011, 4.79064, 4.9893, 5.60853", \
            "8.80139, 8.82181, 8.84687, 8.87164, 8.90137, 9.0043, 9.38404" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.166724, 0.246129, 0.375119, 0.721501, 1.36777, 2.67934, 5.27986", \
            "0.142638, 0.204873, 0.375228, 0.705579, 1.37747, 2.68342, 5.28046", \
            "0.167991, 0.223326, 0.376694, 0.714046, 1.37427, 2.68135, 5.27951", \
            "0.089258, 0.161875, 0.343488, 0.69285, 1.37077, 2.68132, 5.28088", \
            "0.041893, 0.116816, 0.31958, 0.650977, 1.34828, 2.67234, 5.27304", \
            "0.129657, 0.114248, 0.235902, 0.593832, 1.30826, 2.65458, 5.27905", \
            "0.292065, 0.328111, 0.29597, 0.500126, 1.20933, 2.61218, 5.27114" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.695295, 0.732405, 0.79107, 0.888106, 1.08583, 1.54992, 2.59434", \
            "0.756936, 0.793876, 0.850582, 0.943725, 1.13343, 1.5831, 2.61424", \
            "0.889352, 0.924757, 0.977106, 1.06135, 1.23336, 1.65585, 2.6585", \
            "1.28587, 1.30712, 1.34552, 1.41332, 1.55321, 1.91244, 2.83221", \
            "2.45523, 2.46073, 2.47298, 2.50126, 2.55955, 2.80735, 3.5207", \
            "4.60264, 4.61324, 4.6304, 4.65426, 4.7045, 4.85045, 5.28671", \
            "8.49043, 8.51376, 8.54639, 8.58724, 8.63173, 8.71594, 8.9901" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.188425, 0.226443, 0.300824, 0.517587, 0.977055, 1.894, 3.71463", \
            "0.20217, 0.221757, 0.314409, 0.522736, 0.976152, 1.89245, 3.7156", \
            "0.18682, 0.217934, 0.310976, 0.512899, 0.976721, 1.89292, 3.71582", \
            "0.104334, 0.10366, 0.246079, 0.500986, 0.968428, 1.89151, 3.71432", \
            "0.0327765, 0.0720531, 0.206629, 0.431243, 0.923744, 1.8698, 3.7065", \
            "0.165076, 0.151337, 0.186501, 0.377933, 0.875732, 1.83429, 3.69375", \
            "0.507383, 0.498148, 0.471877, 0.461117, 0.803107, 1.76671, 3.6638" \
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
            "0.332779, 0.346126, 0.363611, 0.377742, 0.386984, 0.392398, 0.394436", \
            "0.327261, 0.339952, 0.356562, 0.371329, 0.381292, 0.386868, 0.389255", \
            "0.319664, 0.33076, 0.345759, 0.361269, 0.373276, 0.380497, 0.384074", \
            "0.307828, 0.316162, 0.32825, 0.343248, 0.357215, 0.367124, 0.372662", \
            "0.311077, 0.315877, 0.324773, 0.337161, 0.351723, 0.363969, 0.372097", \
            "0.331893, 0.332213, 0.336573, 0.345789, 0.358762, 0.372009, 0.382448", \
            "0.391572, 0.385779, 0.384083, 0.387728, 0.396802, 0.409091, 0.420858" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.644809, 0.658889, 0.674945, 0.687582, 0.695849, 0.699806, 0.701956", \
            "0.639944, 0.653154, 0.668645, 0.682088, 0.690447, 0.694938, 0.69723", \
            "0.631675, 0.643021, 0.657826, 0.671914, 0.681944, 0.687705, 0.69067", \
            "0.624445, 0.633074, 0.645875, 0.660363, 0.672775, 0.680943, 0.685558", \
            "0.628671, 0.63329, 0.642695, 0.656027, 0.66971, 0.68039, 0.687187", \
            "0.655075, 0.653806, 0.658259, 0.66817, 0.681095, 0.693321, 0.702266", \
            "0.725769, 0.71462, 0.710978, 0.714979, 0.724695, 0.736595, 0.747024" \
          );
        }
      }
    }
  }
}
