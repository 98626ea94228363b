library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit c0f7d2a with uncommitted changes on 2026-12-19 21:39 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin) */
  comment : "written by vestat char at commit c0f7d2a with uncommitted changes on 2026-12-19 21:39 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin)";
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
    cell_leakage_power : 994.039;
    leakage_power () {
      when : "!A & !B";
      value : 35.3262;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 3855.41;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 35.3156;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 50.0999;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.479287;
      rise_capacitance : 0.479287;
      fall_capacitance : 0.478321;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515354;
      rise_capacitance : 0.515349;
      fall_capacitance : 0.515354;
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
            "10.0122, 14.4589, 23.2623, 40.7673, 75.4645, 143.99, 279.871", \
            "11.5569, 16.0286, 24.8553, 42.385, 77.1206, 145.706, 281.645", \
            "14.7128, 19.1937, 28.0455, 45.6088, 80.4123, 149.116, 285.176", \
            "20.5502, 25.5977, 34.4688, 52.0661, 86.9707, 155.891, 292.195", \
            "28.9864, 36.261, 47.2291, 65.012, 100.036, 169.307, 306.098", \
            "40.7392, 51.3422, 67.2554, 90.2963, 126.073, 195.798, 333.471", \
            "57.0813, 72.2525, 95.4126, 128.957, 176.318, 248.152, 387.09" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.6675, 24.2448, 43.4064, 81.7257, 158.364, 311.609, 618.063", \
            "14.8294, 24.2399, 43.4002, 81.7298, 158.364, 311.608, 618.063", \
            "16.1532, 24.9861, 43.5512, 81.7298, 158.365, 311.608, 618.063", \
            "20.3364, 28.3288, 45.622, 82.2825, 158.365, 311.609, 618.062", \
            "29.3101, 37.4013, 52.9678, 87.0126, 159.826, 311.608, 618.062", \
            "42.9275, 54.2908, 71.5652, 102.364, 169.87, 314.995, 618.063", \
            "62.926, 79.4281, 103.897, 139.707, 201.209, 335.644, 625.427" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.25462, 13.6168, 22.2967, 39.5978, 73.938, 141.448, 274.326", \
            "10.4233, 14.8104, 23.511, 40.8293, 75.1906, 142.739, 275.66", \
            "12.6359, 17.0609, 25.7902, 43.1348, 77.5324, 145.15, 278.153", \
            "16.163, 21.33, 30.3163, 47.7021, 82.1634, 149.913, 283.08", \
            "21.3787, 28.0306, 38.7092, 56.8166, 91.3892, 159.382, 292.875", \
            "28.169, 37.5778, 51.6687, 73.469, 109.759, 178.182, 312.313", \
            "36.2207, 49.8076, 69.8284, 98.9127, 142.983, 215.361, 350.708" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9097, 21.8548, 39.7519, 75.5698, 147.206, 290.481, 577.034", \
            "13.0753, 21.8695, 39.7537, 75.5702, 147.206, 290.481, 577.033", \
            "14.0273, 22.5248, 39.9911, 75.5702, 147.205, 290.48, 577.033", \
            "17.0173, 24.8088, 41.5108, 76.2257, 147.21, 290.481, 577.034", \
            "22.8254, 31.1003, 46.639, 79.5949, 148.727, 290.576, 577.034", \
            "33.3946, 42.7911, 59.4445, 90.4603, 155.895, 293.904, 577.378", \
            "51.322, 63.0812, 82.6044, 116.22, 178.198, 308.746, 584.585" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.508063, 0.740229, 1.19764, 2.11088, 3.9196, 7.50115, 14.634", \
            "0.57676, 0.809891, 1.27226, 2.18541, 3.99718, 7.58127, 14.7161", \
            "0.719415, 0.95372, 1.41804, 2.33479, 4.15063, 7.74047, 14.8789", \
            "1.24802, 1.27027, 1.71241, 2.63336, 4.45547, 8.05584, 15.203", \
            "2.37467, 2.44146, 2.4899, 3.23208, 5.06083, 8.67965, 15.8458", \
            "4.3965, 4.6183, 4.81071, 4.93965, 6.27304, 9.9099, 17.1134", \
            "7.98297, 8.49952, 9.07037, 9.54005, 9.83672, 12.3548, 19.6008" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.640763, 1.067, 1.92026, 3.61875, 7.00774, 13.7886, 27.3467", \
            "0.588425, 1.06962, 1.92236, 3.6158, 7.00865, 13.7883, 27.3469", \
            "0.396309, 0.878062, 1.81936, 3.61603, 7.00785, 13.7883, 27.3468", \
            "0.151809, 0.573364, 1.50252, 3.37553, 7.008, 13.7882, 27.3467", \
            "0.296755, 0.210892, 0.949085, 2.75037, 6.46819, 13.7876, 27.3465", \
            "0.924043, 0.793668, 0.526923, 1.73922, 5.2658, 12.6513, 27.3234", \
            "1.95201, 2.04235, 1.80378, 1.24066, 3.33341, 10.2966, 25.0068" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.29513, 0.459117, 0.788376, 1.4503, 2.77071, 5.38615, 10.6011", \
            "0.36105, 0.511447, 0.826755, 1.47985, 2.79533, 5.40806, 10.6221", \
            "0.549784, 0.644888, 0.922996, 1.54442, 2.8402, 5.44325, 10.6518", \
            "1.04893, 1.07408, 1.20532, 1.74246, 2.96956, 5.53178, 10.7178", \
            "2.01402, 2.04441, 2.0956, 2.32819, 3.37626, 5.79786, 10.8973", \
            "3.81338, 3.92317, 4.02036, 4.13477, 4.57207, 6.63137, 11.4395", \
            "7.15712, 7.42355, 7.71372, 7.96085, 8.20994, 9.05617, 13.131" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.307946, 0.570039, 1.06076, 2.04204, 4.00678, 7.93904, 15.8017", \
            "0.285999, 0.562084, 1.05878, 2.04141, 4.00667, 7.93941, 15.8015", \
            "0.237979, 0.513746, 1.02012, 2.04069, 4.0067, 7.9391, 15.8017", \
            "0.167806, 0.397136, 0.924582, 1.958, 3.99362, 7.93898, 15.8019", \
            "0.072112, 0.270765, 0.705399, 1.75718, 3.82467, 7.88597, 15.8017", \
            "0.0830905, 0.187753, 0.486985, 1.33048, 3.40353, 7.54816, 15.6701", \
            "0.328154, 0.406935, 0.525707, 0.980256, 2.58677, 6.70039, 14.9785" \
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
            "9.36542, 13.8921, 22.7462, 40.281, 74.9942, 143.53, 279.418", \
            "10.8155, 15.3861, 24.295, 41.876, 76.6424, 145.245, 281.193", \
            "13.8853, 18.45, 27.4025, 45.0476, 79.9045, 148.634, 284.702", \
            "19.29, 24.7425, 33.7152, 51.4172, 86.4044, 155.363, 291.674", \
            "26.9198, 34.7918, 46.2728, 64.2482, 99.3783, 168.706, 305.496", \
            "37.4613, 48.9438, 65.6365, 89.2796, 125.299, 195.104, 332.763", \
            "51.9976, 68.4307, 92.7537, 127.23, 175.261, 247.357, 386.292" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.255, 22.8357, 41.9797, 80.274, 156.878, 310.084, 616.496", \
            "13.3774, 22.8233, 41.975, 80.2775, 156.878, 310.083, 616.496", \
            "14.7932, 23.5467, 42.0753, 80.2777, 156.878, 310.084, 616.496", \
            "19.2534, 27.0086, 44.146, 80.7732, 156.878, 310.084, 616.495", \
            "28.2348, 36.4227, 51.6423, 85.4959, 158.272, 310.084, 616.496", \
            "41.4727, 53.1419, 70.5995, 101.025, 168.32, 313.412, 616.495", \
            "61.043, 77.9775, 102.762, 138.73, 199.855, 334.075, 623.841" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.19401, 13.6002, 22.3084, 39.6241, 73.9679, 141.471, 274.336", \
            "10.5378, 14.9878, 23.73, 41.0757, 75.4458, 142.989, 275.897", \
            "13.339, 17.8067, 26.5888, 43.9714, 78.389, 146.009, 279.003", \
            "17.866, 23.453, 32.3715, 49.7904, 84.2767, 152.037, 285.201", \
            "23.9299, 31.8238, 43.5319, 61.5109, 96.0744, 164.069, 297.563", \
            "31.7364, 42.9627, 59.6059, 83.6519, 119.735, 188.072, 322.172", \
            "41.3338, 57.1487, 80.8234, 115.087, 163.851, 235.902, 371.026" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9109, 21.8551, 39.7522, 75.5698, 147.206, 290.481, 577.034", \
            "13.0603, 21.8507, 39.7561, 75.5693, 147.204, 290.48, 577.033", \
            "14.5785, 22.729, 39.9265, 75.5698, 147.206, 290.481, 577.033", \
            "18.9838, 26.268, 42.2074, 76.2514, 147.204, 290.481, 577.034", \
            "26.3569, 35.0962, 49.77, 81.2974, 148.98, 290.481, 577.033", \
            "38.0504, 49.0738, 66.8783, 96.8698, 159.612, 294.711, 577.071", \
            "56.7204, 71.5725, 94.5387, 130.599, 191.114, 316.579, 586.688" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.468424, 0.706268, 1.17252, 2.08605, 3.89683, 7.47907, 14.6126", \
            "0.529199, 0.774738, 1.2408, 2.1602, 3.97355, 7.55905, 14.6946", \
            "0.665019, 0.907743, 1.38154, 2.30585, 4.12539, 7.71684, 14.8569", \
            "1.24586, 1.25153, 1.66624, 2.59682, 4.42599, 8.02979, 15.1789", \
            "2.35384, 2.43582, 2.49148, 3.18719, 5.02495, 8.64917, 15.8176", \
            "4.34408, 4.59869, 4.80896, 4.94282, 6.22921, 9.87267, 17.0793", \
            "7.91226, 8.46947, 9.0692, 9.54724, 9.84354, 12.3117, 19.5604" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.571205, 0.99678, 1.84845, 3.54504, 6.93305, 13.7123, 27.2686", \
            "0.498975, 1.00349, 1.8508, 3.5433, 6.9344, 13.712, 27.2687", \
            "0.321544, 0.798986, 1.76037, 3.54282, 6.93355, 13.7122, 27.2688", \
            "0.0537614, 0.496124, 1.42914, 3.30636, 6.9333, 13.7117, 27.2686", \
            "0.309123, 0.144788, 0.871706, 2.6762, 6.39986, 13.7117, 27.2685", \
            "0.932066, 0.799436, 0.498324, 1.65736, 5.18671, 12.5793, 27.2479", \
            "1.82442, 1.97044, 1.75835, 1.2166, 3.24187, 10.2137, 24.9266" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.343778, 0.516124, 0.852003, 1.51783, 2.83982, 5.45493, 10.6686", \
            "0.400057, 0.574192, 0.911375, 1.57888, 2.90207, 5.51763, 10.7314", \
            "0.520802, 0.693204, 1.0316, 1.70076, 3.02529, 5.64245, 10.8561", \
            "1.02912, 1.04512, 1.27664, 1.94665, 3.27311, 5.89266, 11.1059", \
            "1.95578, 2.01207, 2.05382, 2.4482, 3.77289, 6.39538, 11.608", \
            "3.67819, 3.83265, 3.97257, 4.07057, 4.79016, 7.40854, 12.6199", \
            "6.93509, 7.22575, 7.57779, 7.88964, 8.10363, 9.46877, 14.6625" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.316172, 0.56904, 1.06319, 2.04166, 4.00707, 7.9389, 15.8017", \
            "0.264041, 0.570696, 1.05865, 2.0412, 4.00779, 7.93916, 15.8017", \
            "0.149935, 0.417672, 0.975512, 2.04219, 4.00787, 7.93876, 15.8018", \
            "0.154272, 0.224473, 0.735733, 1.84332, 4.00653, 7.93925, 15.8017", \
            "0.16621, 0.197629, 0.407596, 1.38383, 3.57099, 7.92953, 15.8017", \
            "0.373285, 0.389447, 0.414529, 0.785482, 2.68114, 7.01577, 15.6961", \
            "0.607394, 0.794944, 0.870634, 0.87442, 1.56213, 5.28266, 13.8741" \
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
            "0.271746, 0.273749, 0.274043, 0.247873, 0.0461935, -0.658431, -2.38308", \
            "0.267595, 0.270626, 0.272435, 0.248055, 0.050112, -0.650376, -2.37207", \
            "0.262869, 0.266411, 0.269339, 0.248117, 0.057593, -0.634486, -2.35069", \
            "0.261202, 0.263204, 0.265977, 0.249034, 0.07176, -0.603816, -2.30838", \
            "0.267394, 0.26626, 0.266164, 0.253276, 0.0985015, -0.545079, -2.22561", \
            "0.290309, 0.284568, 0.278687, 0.267275, 0.147751, -0.435318, -2.06588", \
            "0.348456, 0.336535, 0.321378, 0.304033, 0.230497, -0.238551, -1.76346" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0263428, -0.0241617, -0.0233438, -0.0221865, -0.0216936, -0.020128, -0.0183478", \
            "-0.0295539, -0.0265963, -0.0246983, -0.023096, -0.0215956, -0.0185438, -0.0149386", \
            "-0.0335634, -0.0300122, -0.0269617, -0.0244502, -0.0213692, -0.0154164, -0.00846407", \
            "-0.0365509, -0.0335172, -0.0299755, -0.0264638, -0.0209556, -0.00956382, 0.00424215", \
            "-0.0347219, -0.0337616, -0.0316331, -0.0282498, -0.0198607, 0.000970469, 0.0281901", \
            "-0.0194723, -0.022853, -0.02527, -0.0254024, -0.0159999, 0.0186695, 0.0710465", \
            "0.0298386, 0.017809, 0.0053302, -0.00482723, -0.00150394, 0.0463246, 0.14064" \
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
            "0.2338, 0.240519, 0.244124, 0.220897, 0.0233598, -0.676758, -2.39792", \
            "0.22517, 0.23382, 0.240384, 0.220082, 0.0269301, -0.668755, -2.3869", \
            "0.216082, 0.224784, 0.233476, 0.217777, 0.0331183, -0.653677, -2.36618", \
            "0.211823, 0.217042, 0.225068, 0.214682, 0.0446901, -0.624774, -2.32544", \
            "0.217463, 0.21751, 0.220534, 0.213591, 0.0672003, -0.569018, -2.24544", \
            "0.24125, 0.235419, 0.230433, 0.222364, 0.110661, -0.463566, -2.08968", \
            "0.300596, 0.287863, 0.272446, 0.255932, 0.186911, -0.272715, -1.79152" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0308425, -0.0267712, -0.0247707, -0.0228895, -0.0220458, -0.0202824, -0.018406", \
            "-0.0366865, -0.0311657, -0.0273332, -0.024494, -0.0223068, -0.0188762, -0.015083", \
            "-0.0433556, -0.0371341, -0.0314805, -0.027029, -0.0227384, -0.016091, -0.00878086", \
            "-0.0473292, -0.0427221, -0.0367342, -0.0307584, -0.0233919, -0.0108202, 0.00362927", \
            "-0.0434952, -0.0429099, -0.0399033, -0.0344972, -0.0238484, -0.00124172, 0.0270624", \
            "-0.0235435, -0.0288113, -0.0326047, -0.0326682, -0.0216934, 0.015056, 0.0690562", \
            "0.0301185, 0.0164481, 0.00169929, -0.0105674, -0.00785625, 0.0411809, 0.137342" \
          );
        }
      }
    }
  }
}
