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
    cell_leakage_power : 35.8896;
    leakage_power () {
      when : "!A & !B";
      value : 21.8438;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 32.8138;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 36.4014;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 52.4995;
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
            "0.270646, 0.272928, 0.274654, 0.275863, 0.277151, 0.278138, 0.27915", \
            "0.268331, 0.271763, 0.274535, 0.276856, 0.278548, 0.279952, 0.281177", \
            "0.264833, 0.26851, 0.27255, 0.275986, 0.278591, 0.280571, 0.282082", \
            "0.263835, 0.265975, 0.269596, 0.273709, 0.277334, 0.280058, 0.282071", \
            "0.270847, 0.269688, 0.269903, 0.272308, 0.275808, 0.279102, 0.28163", \
            "0.294504, 0.288671, 0.282802, 0.278823, 0.278076, 0.279573, 0.281658", \
            "0.353866, 0.341767, 0.326385, 0.310291, 0.297188, 0.289552, 0.286474" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0260949, -0.0246649, -0.0230475, -0.0227227, -0.0223332, -0.0217371, -0.0220341", \
            "-0.0293826, -0.0267676, -0.0244611, -0.023329, -0.0225795, -0.0219857, -0.0219845", \
            "-0.0335691, -0.0301845, -0.0269285, -0.0247674, -0.0233938, -0.022537, -0.0222409", \
            "-0.0366777, -0.0337263, -0.0300818, -0.0269291, -0.0246913, -0.0233046, -0.022624", \
            "-0.0350702, -0.0341093, -0.0319049, -0.0289581, -0.026219, -0.0242729, -0.0231522", \
            "-0.0202878, -0.0235675, -0.0258615, -0.0264619, -0.025577, -0.0242583, -0.0232424", \
            "0.0284166, 0.016506, 0.00420141, -0.00636278, -0.013692, -0.0177806, -0.0198195" \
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
            "0.230435, 0.23716, 0.241651, 0.24413, 0.245699, 0.246254, 0.246518", \
            "0.223256, 0.232148, 0.239187, 0.243997, 0.246686, 0.248144, 0.248759", \
            "0.215203, 0.22388, 0.233243, 0.240671, 0.245453, 0.248144, 0.24946", \
            "0.211553, 0.216656, 0.22513, 0.234349, 0.241673, 0.246324, 0.248831", \
            "0.217486, 0.217529, 0.220599, 0.22767, 0.236029, 0.242753, 0.246945", \
            "0.241253, 0.235431, 0.230493, 0.229185, 0.232932, 0.239042, 0.244362", \
            "0.300598, 0.287868, 0.272458, 0.257276, 0.246799, 0.243519, 0.245003" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0305234, -0.027255, -0.0244089, -0.0234214, -0.0226671, -0.0218588, -0.0220843", \
            "-0.0364737, -0.0312993, -0.0270338, -0.0246966, -0.0232661, -0.0222996, -0.0221254", \
            "-0.043274, -0.0372212, -0.0313514, -0.0272729, -0.0247162, -0.0231951, -0.0225571", \
            "-0.0473023, -0.0427821, -0.0366857, -0.031085, -0.0270386, -0.0245373, -0.0232418", \
            "-0.0434735, -0.0429321, -0.0398746, -0.0349313, -0.0300158, -0.0264224, -0.0242833", \
            "-0.0235291, -0.0288214, -0.0325894, -0.0331936, -0.0308673, -0.0276937, -0.0252066", \
            "0.0301252, 0.0164464, 0.00171099, -0.0111163, -0.0192605, -0.0224834, -0.0229887" \
          );
        }
      }
    }
  }
}
