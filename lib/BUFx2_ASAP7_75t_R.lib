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
            "15.6529, 17.667, 21.105, 27.298, 39.1801, 62.6793, 109.548", \
            "17.1814, 19.1903, 22.6175, 28.814, 40.7017, 64.2063, 111.076", \
            "20.2424, 22.235, 25.6546, 31.8534, 43.7554, 67.2716, 114.148", \
            "25.9687, 27.9814, 31.4052, 37.6063, 49.5179, 73.053, 119.944", \
            "34.4417, 36.6159, 40.1847, 46.4796, 58.4359, 81.9542, 128.845", \
            "46.1657, 48.6432, 52.4842, 58.9073, 70.8592, 94.439, 141.318", \
            "61.7736, 64.7728, 69.2202, 76.0526, 88.0469, 111.487, 158.363" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.06992, 11.0457, 17.1165, 29.553, 54.9288, 106.239, 209.276", \
            "8.02861, 11.0493, 17.0926, 29.5567, 54.9307, 106.237, 209.275", \
            "8.06943, 11.0766, 17.1315, 29.5587, 54.9264, 106.237, 209.275", \
            "8.52904, 11.4749, 17.398, 29.7061, 54.9856, 106.248, 209.275", \
            "10.1554, 12.865, 18.5714, 30.5185, 55.4468, 106.454, 209.311", \
            "12.797, 15.443, 20.6921, 32.0491, 56.4441, 106.959, 209.599", \
            "16.914, 19.731, 24.7222, 35.1517, 58.3586, 107.989, 210.074" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.0332, 18.9999, 22.2115, 27.7116, 37.8683, 57.6828, 97.1067", \
            "18.571, 20.5315, 23.7411, 29.2465, 39.4058, 59.2227, 98.6466", \
            "21.6986, 23.6494, 26.8542, 32.3649, 42.5346, 62.3592, 101.788", \
            "27.8486, 29.8033, 33.0143, 38.5359, 48.723, 68.5621, 108.002", \
            "37.3989, 39.5574, 42.9921, 48.7091, 58.9775, 78.7998, 118.228", \
            "50.5438, 53.0155, 56.838, 62.901, 73.3881, 93.3289, 132.732", \
            "68.0829, 71.0076, 75.4515, 82.1641, 93.0632, 113.032, 152.432" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.71067, 10.1423, 14.9184, 24.5425, 44.1372, 83.9722, 164.384", \
            "7.68336, 10.1087, 14.9204, 24.5448, 44.1381, 83.967, 164.385", \
            "7.69915, 10.1298, 14.9196, 24.559, 44.1423, 83.9695, 164.385", \
            "8.09879, 10.4524, 15.1514, 24.6655, 44.1873, 83.9869, 164.386", \
            "9.8596, 12.1268, 16.6563, 25.8094, 44.8859, 84.3067, 164.448", \
            "12.7081, 15.0384, 19.3599, 28.0917, 46.5826, 85.3276, 164.963", \
            "17.1262, 19.5278, 23.8038, 32.0911, 49.5756, 87.2519, 165.985" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.579676, 0.611493, 0.669119, 0.788236, 1.06712, 1.7003, 3.0524", \
            "0.64668, 0.677718, 0.7314, 0.842996, 1.10737, 1.72574, 3.06678", \
            "0.787946, 0.817566, 0.866644, 0.963335, 1.20184, 1.78729, 3.10187", \
            "1.27677, 1.28509, 1.30865, 1.37799, 1.55832, 2.05137, 3.26922", \
            "2.46753, 2.47306, 2.48549, 2.52198, 2.60865, 2.94243, 3.90805", \
            "4.68592, 4.69619, 4.7082, 4.73017, 4.79052, 4.98934, 5.60853", \
            "8.79943, 8.82112, 8.84711, 8.87165, 8.90117, 9.00432, 9.3842" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.166693, 0.246131, 0.375116, 0.721501, 1.36778, 2.6793, 5.27986", \
            "0.142632, 0.20489, 0.375228, 0.705596, 1.37747, 2.68342, 5.28046", \
            "0.167985, 0.223323, 0.376694, 0.714116, 1.37427, 2.68135, 5.27951", \
            "0.0896394, 0.161838, 0.344516, 0.692719, 1.37077, 2.68132, 5.28088", \
            "0.0474998, 0.11686, 0.320858, 0.654003, 1.34836, 2.67244, 5.27304", \
            "0.123609, 0.11416, 0.234691, 0.594029, 1.30962, 2.65444, 5.27905", \
            "0.312092, 0.316433, 0.296994, 0.500033, 1.20605, 2.61244, 5.27125" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.695295, 0.732405, 0.79107, 0.888108, 1.08583, 1.54993, 2.59446", \
            "0.756936, 0.793876, 0.850582, 0.943725, 1.13342, 1.58311, 2.61412", \
            "0.889352, 0.924757, 0.977106, 1.06134, 1.23335, 1.65585, 2.65837", \
            "1.28587, 1.30712, 1.34552, 1.41332, 1.55321, 1.91244, 2.83219", \
            "2.45523, 2.46072, 2.47298, 2.50126, 2.55955, 2.80735, 3.52065", \
            "4.60263, 4.61324, 4.63039, 4.65426, 4.7045, 4.85041, 5.28667", \
            "8.49043, 8.51376, 8.54639, 8.58725, 8.63177, 8.71595, 8.99006" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.188424, 0.226443, 0.300824, 0.517584, 0.977055, 1.894, 3.71543", \
            "0.20217, 0.221757, 0.314412, 0.522736, 0.976155, 1.89244, 3.71564", \
            "0.18682, 0.217934, 0.310973, 0.512892, 0.976718, 1.89292, 3.71532", \
            "0.104334, 0.10366, 0.246079, 0.500986, 0.968428, 1.89151, 3.71489", \
            "0.0327772, 0.0720531, 0.206629, 0.431239, 0.923741, 1.8698, 3.70561", \
            "0.165076, 0.151334, 0.186504, 0.377931, 0.875725, 1.8343, 3.69375", \
            "0.507387, 0.498151, 0.47188, 0.461119, 0.803112, 1.76671, 3.66383" \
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
            "0.332533, 0.346578, 0.363193, 0.377741, 0.386847, 0.39176, 0.394048", \
            "0.326963, 0.340165, 0.356333, 0.371321, 0.381219, 0.386511, 0.388942", \
            "0.319714, 0.33077, 0.34551, 0.361268, 0.373231, 0.380283, 0.383769", \
            "0.307729, 0.315977, 0.328259, 0.343248, 0.357206, 0.366987, 0.372444", \
            "0.311024, 0.315867, 0.324747, 0.33716, 0.351708, 0.363914, 0.371917", \
            "0.331873, 0.332231, 0.336554, 0.345795, 0.358755, 0.371969, 0.382402", \
            "0.391559, 0.385782, 0.384016, 0.387727, 0.396795, 0.409057, 0.420811" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.645114, 0.658889, 0.674642, 0.687883, 0.695849, 0.700105, 0.701958", \
            "0.63986, 0.653072, 0.668889, 0.682185, 0.690499, 0.694991, 0.697327", \
            "0.631598, 0.643097, 0.657825, 0.671837, 0.681943, 0.687705, 0.690671", \
            "0.624483, 0.633073, 0.645875, 0.660362, 0.672774, 0.68098, 0.685599", \
            "0.628686, 0.633265, 0.642695, 0.656043, 0.669709, 0.680408, 0.687191", \
            "0.655075, 0.653805, 0.658257, 0.668168, 0.681094, 0.693318, 0.702279", \
            "0.725766, 0.714627, 0.71097, 0.714979, 0.724692, 0.736587, 0.747022" \
          );
        }
      }
    }
  }
}
