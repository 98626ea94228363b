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
    cell_leakage_power : 106.253;
    leakage_power () {
      when : "!A";
      value : 116.816;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 95.6905;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531586;
      rise_capacitance : 0.531586;
      fall_capacitance : 0.531446;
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
            "15.6985, 17.7102, 21.1511, 27.3526, 39.2404, 62.7421, 109.611", \
            "17.1944, 19.2009, 22.6319, 28.837, 40.7294, 64.2361, 111.106", \
            "20.2273, 22.2193, 25.6421, 31.848, 43.7543, 67.272, 114.149", \
            "25.9618, 27.9726, 31.3928, 37.5998, 49.5166, 73.054, 119.946", \
            "34.4364, 36.6041, 40.1677, 46.4652, 58.4263, 81.9472, 128.839", \
            "46.1619, 48.6396, 52.4744, 58.8946, 70.8505, 94.4326, 141.313", \
            "61.7719, 64.7729, 69.2165, 76.0442, 88.0389, 111.482, 158.359" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.97565, 10.9862, 17.0825, 29.5424, 54.9301, 106.242, 209.276", \
            "7.92769, 10.9825, 17.0576, 29.5468, 54.9342, 106.242, 209.275", \
            "7.98902, 11.0216, 17.1042, 29.5518, 54.9308, 106.241, 209.276", \
            "8.46365, 11.4065, 17.3564, 29.687, 54.9834, 106.252, 209.275", \
            "9.9802, 12.7906, 18.5119, 30.4879, 55.4372, 106.456, 209.312", \
            "12.6972, 15.3776, 20.6423, 32.0142, 56.4262, 106.957, 209.6", \
            "16.8529, 19.6766, 24.6799, 35.1205, 58.3391, 107.981, 210.075" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.09, 19.0558, 22.2676, 27.7715, 37.9326, 57.7493, 97.1736", \
            "18.5973, 20.557, 23.7666, 29.2749, 39.4383, 59.2572, 98.6815", \
            "21.7001, 23.6501, 26.8546, 32.3679, 42.5416, 62.368, 101.797", \
            "27.849, 29.7985, 33.0069, 38.5306, 48.7223, 68.5637, 108.004", \
            "37.3958, 39.5527, 42.9832, 48.6976, 58.9685, 78.7931, 118.222", \
            "50.5422, 53.0142, 56.8344, 62.8933, 73.38, 93.3233, 132.728", \
            "68.081, 71.007, 75.4508, 82.1607, 93.0569, 113.028, 152.428" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.60546, 10.0613, 14.8638, 24.5225, 44.1333, 83.9739, 164.385", \
            "7.59133, 10.03, 14.8738, 24.5235, 44.1321, 83.9685, 164.386", \
            "7.60687, 10.057, 14.8758, 24.5386, 44.1382, 83.9717, 164.387", \
            "7.98898, 10.37, 15.0964, 24.6376, 44.1804, 83.9886, 164.388", \
            "9.76182, 12.044, 16.5884, 25.7745, 44.8699, 84.3039, 164.449", \
            "12.6384, 14.9662, 19.3047, 28.0539, 46.5615, 85.3206, 164.963", \
            "17.0685, 19.4687, 23.759, 32.057, 49.5537, 87.2411, 165.983" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.583777, 0.615325, 0.672598, 0.790851, 1.0696, 1.70192, 3.05352", \
            "0.64999, 0.680566, 0.734034, 0.845657, 1.1093, 1.72731, 3.06786", \
            "0.794304, 0.823254, 0.871506, 0.968142, 1.20533, 1.78989, 3.10375", \
            "1.28376, 1.28548, 1.31042, 1.38057, 1.56094, 2.05331, 3.27044", \
            "2.46773, 2.47335, 2.48567, 2.52262, 2.60904, 2.94269, 3.90803", \
            "4.68551, 4.69638, 4.70849, 4.73019, 4.79105, 4.98943, 5.60868", \
            "8.8006, 8.82043, 8.84756, 8.87183, 8.90055, 9.00458, 9.38424" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.162228, 0.242704, 0.376187, 0.720585, 1.37039, 2.67962, 5.27947", \
            "0.146169, 0.204152, 0.380254, 0.706076, 1.37742, 2.6831, 5.28046", \
            "0.161798, 0.225003, 0.377005, 0.71663, 1.37465, 2.68113, 5.27937", \
            "0.0787831, 0.159506, 0.345052, 0.697122, 1.37181, 2.68125, 5.28071", \
            "0.0400308, 0.117781, 0.317865, 0.660459, 1.35, 2.67251, 5.27283", \
            "0.13839, 0.117159, 0.237977, 0.597804, 1.30952, 2.65532, 5.27905", \
            "0.325202, 0.313676, 0.302013, 0.495583, 1.2066, 2.61148, 5.27135" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.698474, 0.735743, 0.794178, 0.890883, 1.08835, 1.5517, 2.59569", \
            "0.760151, 0.797045, 0.853588, 0.946418, 1.13585, 1.58499, 2.61547", \
            "0.894925, 0.930552, 0.982853, 1.06682, 1.23844, 1.66009, 2.66168", \
            "1.28311, 1.30543, 1.34545, 1.41359, 1.55343, 1.91251, 2.83216", \
            "2.45543, 2.46091, 2.47314, 2.50224, 2.56005, 2.80778, 3.521", \
            "4.60289, 4.61348, 4.63065, 4.65449, 4.70474, 4.8506, 5.28683", \
            "8.49059, 8.51392, 8.54661, 8.58751, 8.63195, 8.71603, 8.99025" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.186549, 0.223784, 0.305666, 0.515916, 0.977932, 1.8945, 3.71505", \
            "0.206394, 0.226515, 0.31408, 0.527276, 0.976753, 1.89245, 3.71521", \
            "0.185695, 0.219536, 0.311757, 0.513714, 0.977035, 1.89292, 3.71571", \
            "0.125215, 0.111064, 0.244915, 0.502974, 0.969695, 1.89174, 3.71549", \
            "0.0364747, 0.0735889, 0.209246, 0.431917, 0.925023, 1.87051, 3.70667", \
            "0.169518, 0.143808, 0.185636, 0.379496, 0.875784, 1.83499, 3.69392", \
            "0.507709, 0.499409, 0.471595, 0.460987, 0.803513, 1.76726, 3.66425" \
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
            "0.33231, 0.346445, 0.363221, 0.378364, 0.387274, 0.39218, 0.394468", \
            "0.326851, 0.340025, 0.356305, 0.371657, 0.381415, 0.386721, 0.389222", \
            "0.318243, 0.329321, 0.343949, 0.359763, 0.371593, 0.378603, 0.382019", \
            "0.308797, 0.316922, 0.329225, 0.344326, 0.35827, 0.368037, 0.373494", \
            "0.310642, 0.315342, 0.324229, 0.337125, 0.351624, 0.363844, 0.371847", \
            "0.331598, 0.332, 0.336372, 0.345669, 0.358629, 0.371969, 0.382332", \
            "0.391363, 0.385607, 0.383918, 0.387629, 0.396725, 0.408987, 0.420742" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.647221, 0.661176, 0.677177, 0.690655, 0.698709, 0.702986, 0.70483", \
            "0.640764, 0.653966, 0.670087, 0.683597, 0.691965, 0.69649, 0.69886", \
            "0.631932, 0.643529, 0.658377, 0.672505, 0.68266, 0.688435, 0.691392", \
            "0.624322, 0.633032, 0.645985, 0.660596, 0.673084, 0.681327, 0.685964", \
            "0.628253, 0.63296, 0.642557, 0.655927, 0.669633, 0.68036, 0.687155", \
            "0.654821, 0.653566, 0.658076, 0.668046, 0.681029, 0.693291, 0.702266", \
            "0.725596, 0.714443, 0.710813, 0.714873, 0.724625, 0.736555, 0.747008" \
          );
        }
      }
    }
  }
}
