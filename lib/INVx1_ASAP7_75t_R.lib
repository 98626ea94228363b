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
    cell_leakage_power : 37.1006;
    leakage_power () {
      when : "!A";
      value : 35.4055;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.7957;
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
            "0.235249, 0.242305, 0.24737, 0.250297, 0.252245, 0.25299, 0.253432", \
            "0.229991, 0.238168, 0.245214, 0.250626, 0.253848, 0.25565, 0.256581", \
            "0.225843, 0.232056, 0.239977, 0.247349, 0.252664, 0.25586, 0.257701", \
            "0.228631, 0.229788, 0.234615, 0.241804, 0.248841, 0.253899, 0.257", \
            "0.240408, 0.237843, 0.236678, 0.239003, 0.244577, 0.250537, 0.255108", \
            "0.275567, 0.26698, 0.257765, 0.25043, 0.247667, 0.249694, 0.253425", \
            "0.357541, 0.341439, 0.320926, 0.298331, 0.278159, 0.264946, 0.259648" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0471106, -0.0419654, -0.0374148, -0.0355725, -0.0342625, -0.0330226, -0.0332307", \
            "-0.0552224, -0.0481074, -0.0416313, -0.0377422, -0.0353112, -0.0337196, -0.033319", \
            "-0.0627926, -0.0559305, -0.0480718, -0.0418906, -0.0377337, -0.0351964, -0.0340464", \
            "-0.0649613, -0.0612552, -0.0547564, -0.047464, -0.0414309, -0.0374105, -0.0352076", \
            "-0.0560992, -0.0574168, -0.0561084, -0.0515945, -0.0455272, -0.0403056, -0.0368994", \
            "-0.0253516, -0.03347, -0.0407968, -0.0449416, -0.0445826, -0.0414041, -0.0380744", \
            "0.0511772, 0.0334429, 0.0129772, -0.00683091, -0.0219948, -0.0302396, -0.0330732" \
          );
        }
      }
    }
  }
}
