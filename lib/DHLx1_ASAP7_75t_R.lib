library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit f9c5612 on 2026-12-21 08:58 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit f9c5612 on 2026-12-21 08:58 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 139.019;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 133.964;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 147.669;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 148.434;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 122.538;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 141.894;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 139.614;
      related_pg_pin : VDD;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46824;
      rise_capacitance : 0.46806;
      fall_capacitance : 0.46824;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("25.3281, 26.0156, 28.8906, 37.0156, 51.0156, 71.5781, 99.1094");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.461039;
      rise_capacitance : 0.461039;
      fall_capacitance : 0.42752;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.61719, 1.17969, -1.63281, -7.63281, -17.3828, -30.5078, -47.2266", \
            "3.82812, 2.26562, -0.546875, -6.35938, -16.0156, -29.1094, -45.8594", \
            "5.97656, 4.38281, 1.44531, -4.36719, -13.9609, -27.1484, -44.0547", \
            "10.625, 8.90625, 5.71875, -0.375, -10.1875, -23.7188, -41.2812", \
            "18.4766, 16.7266, 13.3828, 7.00781, -3.30469, -17.6797, -36.2734", \
            "29.6875, 27.9688, 24.5938, 18.0938, 7.6875, -7.40625, -27.5312", \
            "44.2578, 42.6016, 39.2891, 32.8516, 22.6016, 7.69531, -13.0859" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.4062, 15.1562, 13.625, 12.2812, 11.9688, 13.9375, 20.8125", \
            "17.6172, 16.3984, 14.7734, 13.4922, 13.0859, 14.9297, 21.4609", \
            "19.7656, 18.5469, 16.8906, 15.4219, 14.7344, 16.0781, 21.6406", \
            "23.9453, 22.7578, 21.0078, 19.1328, 17.6328, 17.7266, 21.1641", \
            "31.2109, 29.8984, 27.8984, 25.3984, 22.7734, 20.9609, 21.2109", \
            "41.5625, 40.1562, 37.7812, 34.7812, 31.1562, 27.3125, 24.375", \
            "55.7812, 54.25, 51.4688, 47.9062, 44, 38.875, 33.1875" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.29766, 1.09572, 1.20473, 1.51859, 2.5736, 4.63822, 8.45747", \
            "1.23541, 1.11783, 1.18331, 1.52, 2.57808, 4.64264, 8.47584", \
            "1.23891, 1.20189, 1.27225, 1.54886, 2.60657, 4.66031, 8.50082", \
            "1.39843, 1.39725, 1.46748, 1.75295, 2.71331, 4.76322, 8.56259", \
            "2.13971, 2.15129, 2.19871, 2.38642, 3.17265, 5.08377, 8.78448", \
            "3.79471, 3.81142, 3.85646, 3.97097, 4.5067, 6.0806, 9.50467", \
            "6.95568, 6.96227, 6.97823, 7.05396, 7.36396, 8.44414, 11.3023" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.973426, 0.98376, 0.976721, 1.28797, 2.1305, 3.87753, 7.44494", \
            "1.00058, 1.00367, 1.03649, 1.3186, 2.13856, 3.88839, 7.45726", \
            "1.06983, 1.07472, 1.15273, 1.41264, 2.18079, 3.91483, 7.4728", \
            "1.2385, 1.28381, 1.37683, 1.67226, 2.35694, 3.99939, 7.52966", \
            "2.07729, 2.08829, 2.17614, 2.40464, 2.97824, 4.43943, 7.7191", \
            "3.64516, 3.65124, 3.70287, 3.88045, 4.31362, 5.37583, 8.32384", \
            "6.51023, 6.50219, 6.49987, 6.55751, 6.90901, 7.77062, 9.98653" \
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
            "1.95312, 3.54688, 6.57812, 12.6094, 21.8906, 34.4844, 51.0156", \
            "0.820312, 2.32031, 5.25781, 11.1953, 20.4766, 33.0703, 49.6641", \
            "-1.28906, 0.210938, 3.21094, 9.08594, 18.3359, 31.0547, 47.8047", \
            "-5.625, -4.0625, -0.90625, 5.1875, 14.7188, 27.8125, 45", \
            "-12.5781, -10.9531, -7.73438, -1.42188, 8.64062, 22.5156, 40.5469", \
            "-22.7344, -21.0781, -17.7656, -11.3906, -1.10938, 13.5781, 33.0156", \
            "-36.1719, -34.5781, -31.2656, -24.8281, -14.6094, 0.046875, 20.4531" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-10.2734, -9.24219, -7.92969, -5.96094, -2.92969, 1.60156, 8.07031", \
            "-11.4844, -10.4531, -9.14062, -7.20312, -4.23438, 0.265625, 6.79688", \
            "-13.6719, -12.6094, -11.2031, -9.17188, -6.23438, -1.82812, 4.70312", \
            "-17.9297, -16.8047, -15.0859, -12.7109, -9.58594, -5.21094, 1.13281", \
            "-24.2969, -23.0781, -21.0781, -18.1719, -14.5156, -9.92188, -3.76562", \
            "-33.5156, -32.1719, -29.7969, -26.3594, -21.9531, -16.5156, -9.70312", \
            "-46.5234, -45.0859, -42.4297, -38.4609, -33.3984, -27.1797, -19.4922" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.773231, 0.910824, 1.06445, 1.45387, 2.52829, 4.64881, 8.48447", \
            "0.815028, 0.886526, 1.06779, 1.44885, 2.53931, 4.64962, 8.48335", \
            "0.943308, 0.994066, 1.13244, 1.50761, 2.57815, 4.67417, 8.50848", \
            "1.33555, 1.38162, 1.44779, 1.75946, 2.73978, 4.78215, 8.56918", \
            "2.22259, 2.22518, 2.27829, 2.47934, 3.27642, 5.1205, 8.78988", \
            "3.97626, 3.9876, 4.0256, 4.13035, 4.67806, 6.18262, 9.53179", \
            "7.33736, 7.34302, 7.35996, 7.42006, 7.72276, 8.74108, 11.5048" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.832866, 0.8553, 0.951149, 1.43295, 2.49735, 4.44195, 8.01293", \
            "0.868175, 0.89182, 0.986448, 1.43691, 2.47761, 4.42431, 8.0284", \
            "0.989864, 0.985214, 1.07636, 1.48324, 2.46433, 4.40016, 8.02903", \
            "1.27947, 1.29969, 1.39387, 1.7266, 2.57071, 4.37736, 8.02555", \
            "2.1511, 2.17963, 2.25258, 2.4859, 3.12209, 4.68224, 8.09801", \
            "3.81028, 3.80562, 3.85698, 3.97917, 4.41393, 5.63021, 8.64187", \
            "6.78759, 6.79315, 6.78785, 6.86007, 7.08759, 7.89609, 10.2594" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
            "36.9317, 40.6777, 47.3019, 59.4184, 82.9373, 129.727, 223.168", \
            "38.4458, 42.1946, 48.8152, 60.9327, 84.4517, 131.241, 224.683", \
            "41.5094, 45.2574, 51.8789, 63.9942, 87.5137, 134.303, 227.745", \
            "47.16, 50.9113, 57.5334, 69.6483, 93.1644, 139.953, 233.394", \
            "55.5617, 59.3173, 65.9464, 78.0599, 101.571, 148.358, 241.799", \
            "67.3523, 71.1141, 77.7483, 89.8629, 113.366, 160.149, 253.588", \
            "83.2079, 86.9713, 93.6117, 105.732, 129.237, 176.016, 269.45" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6974, 18.9419, 31.2345, 56.0817, 106.51, 208.324, 412.878", \
            "12.678, 18.9692, 31.2446, 56.0899, 106.508, 208.323, 412.877", \
            "12.6874, 18.9557, 31.2401, 56.0875, 106.509, 208.324, 412.878", \
            "12.6763, 18.9649, 31.2419, 56.0892, 106.508, 208.323, 412.877", \
            "12.6422, 18.952, 31.23, 56.0853, 106.512, 208.325, 412.878", \
            "12.6699, 18.9686, 31.2411, 56.089, 106.51, 208.321, 412.874", \
            "12.6585, 18.9573, 31.2394, 56.0949, 106.517, 208.324, 412.875" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.4278, 38.1287, 44.2413, 54.8698, 74.7989, 114.167, 192.678", \
            "35.9518, 39.6523, 45.764, 56.3931, 76.3224, 115.69, 194.207", \
            "38.9724, 42.6711, 48.7838, 59.4135, 79.3429, 118.712, 197.237", \
            "44.5202, 48.2154, 54.3287, 64.9623, 84.8945, 124.265, 202.804", \
            "53.2218, 56.935, 63.0647, 73.7117, 93.6526, 133.029, 211.585", \
            "65.8386, 69.576, 75.7327, 86.4094, 106.373, 145.764, 224.336", \
            "83.6074, 87.4305, 93.6668, 104.408, 124.406, 163.808, 242.395" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9825, 16.9623, 26.4578, 45.4005, 84.0257, 162.625, 321.261", \
            "11.9953, 16.9585, 26.4635, 45.4032, 84.0243, 162.626, 321.262", \
            "11.9562, 16.9682, 26.4617, 45.402, 84.0219, 162.625, 321.261", \
            "11.9771, 16.981, 26.4717, 45.4051, 84.0213, 162.626, 321.262", \
            "12.1374, 17.0835, 26.5525, 45.4557, 84.05, 162.633, 321.264", \
            "12.4293, 17.3243, 26.7469, 45.5776, 84.1224, 162.671, 321.283", \
            "13.1616, 17.9342, 27.2348, 45.8897, 84.2887, 162.741, 321.302" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.11799, 1.19877, 1.36517, 1.72909, 2.60591, 4.50786, 8.42461", \
            "1.15373, 1.23106, 1.39256, 1.75155, 2.62068, 4.51622, 8.42932", \
            "1.23873, 1.30938, 1.4646, 1.80872, 2.65909, 4.53874, 8.44131", \
            "1.5976, 1.655, 1.77863, 2.07222, 2.84464, 4.64987, 8.50161", \
            "2.66926, 2.70276, 2.77989, 2.97507, 3.55704, 5.11662, 8.76535", \
            "4.80143, 4.82207, 4.86461, 4.97966, 5.34725, 6.49031, 9.63182", \
            "8.86099, 8.87277, 8.89612, 8.95974, 9.16957, 9.87944, 12.1755" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.360473, 0.586179, 1.0314, 1.94592, 3.78465, 7.49314, 14.8766", \
            "0.38747, 0.591908, 1.03273, 1.94584, 3.78475, 7.49319, 14.8771", \
            "0.375114, 0.589749, 1.03196, 1.94521, 3.7846, 7.49269, 14.877", \
            "0.388321, 0.591612, 1.0327, 1.94601, 3.78475, 7.49299, 14.8772", \
            "0.372004, 0.590858, 1.03159, 1.94707, 3.78601, 7.49359, 14.8765", \
            "0.381963, 0.585689, 1.03242, 1.94746, 3.78465, 7.49344, 14.8767", \
            "0.39141, 0.594173, 1.03567, 1.94717, 3.78475, 7.49279, 14.8769" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.18558, 1.26966, 1.40897, 1.68987, 2.36394, 3.86713, 6.99909", \
            "1.22139, 1.30142, 1.43789, 1.71386, 2.38131, 3.87756, 7.0053", \
            "1.31416, 1.38995, 1.51894, 1.78246, 2.43112, 3.90866, 7.02274", \
            "1.66692, 1.72789, 1.83271, 2.05662, 2.63893, 4.04108, 7.09806", \
            "2.70564, 2.73956, 2.80249, 2.95308, 3.38598, 4.56697, 7.41403", \
            "4.86306, 4.8811, 4.91762, 5.00606, 5.27867, 6.10658, 8.4577", \
            "9.01148, 9.01948, 9.03868, 9.08809, 9.2433, 9.74908, 11.3839" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.315378, 0.442293, 0.72644, 1.35281, 2.6553, 5.27378, 10.4816", \
            "0.294977, 0.447024, 0.729869, 1.34813, 2.65316, 5.27228, 10.4818", \
            "0.302241, 0.447471, 0.731711, 1.351, 2.65483, 5.27388, 10.4813", \
            "0.300074, 0.446048, 0.73214, 1.35014, 2.65434, 5.27348, 10.4814", \
            "0.308084, 0.434144, 0.719962, 1.34577, 2.65207, 5.27288, 10.4815", \
            "0.268041, 0.415497, 0.695185, 1.32879, 2.64645, 5.27051, 10.482", \
            "0.26539, 0.381029, 0.66287, 1.30362, 2.63096, 5.26381, 10.4802" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "21.8168, 25.6083, 32.2762, 44.4067, 67.9383, 114.745, 208.213", \
            "23.0782, 26.869, 33.5373, 45.6726, 69.2105, 116.023, 209.497", \
            "25.2193, 29.0053, 35.6777, 47.8208, 71.3669, 118.187, 211.668", \
            "29.2612, 33.0659, 39.7496, 51.9082, 75.4663, 122.297, 215.786", \
            "35.9188, 39.8526, 46.6665, 58.9224, 82.5163, 129.369, 222.873", \
            "45.7217, 49.8936, 56.9056, 69.2673, 92.9626, 139.881, 233.399", \
            "59.1498, 63.8529, 71.3073, 83.8827, 107.584, 154.521, 248.116" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6947, 18.9245, 31.2001, 56.0601, 106.487, 208.319, 412.878", \
            "12.6995, 18.9189, 31.2052, 56.0648, 106.486, 208.319, 412.878", \
            "12.706, 18.9334, 31.2065, 56.0625, 106.486, 208.319, 412.878", \
            "12.89, 19.1067, 31.3163, 56.1152, 106.502, 208.323, 412.88", \
            "13.7172, 19.8747, 31.9182, 56.5187, 106.719, 208.395, 412.895", \
            "15.3307, 21.3127, 33.0515, 57.3217, 107.188, 208.656, 413.041", \
            "18.5228, 24.3138, 35.4688, 58.8985, 108.062, 209.074, 413.269" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.6086, 29.3094, 35.4784, 46.0671, 65.9942, 105.315, 183.648", \
            "26.8497, 30.5501, 36.7207, 47.3126, 67.245, 106.575, 184.921", \
            "29.0562, 32.7517, 38.923, 49.5191, 69.4584, 108.802, 187.168", \
            "33.3997, 37.0926, 43.2689, 53.8749, 73.8264, 113.194, 191.594", \
            "40.8336, 44.6911, 51.0271, 61.7248, 81.7159, 121.12, 199.583", \
            "51.8436, 56.0202, 62.6939, 73.6523, 93.7996, 133.288, 211.826", \
            "67.5683, 72.3028, 79.5708, 90.9423, 111.237, 150.764, 229.461" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9035, 16.9844, 26.4552, 45.3969, 83.9746, 162.591, 321.258", \
            "11.9291, 16.9827, 26.459, 45.3966, 83.9767, 162.591, 321.258", \
            "11.9291, 16.9955, 26.4657, 45.3994, 83.9754, 162.59, 321.258", \
            "11.9947, 17.0589, 26.5002, 45.4178, 83.9802, 162.59, 321.258", \
            "12.9712, 17.9215, 27.2105, 45.8966, 84.2349, 162.68, 321.287", \
            "14.6988, 19.6526, 28.7802, 47.1437, 85.0565, 163.13, 321.497", \
            "17.6464, 22.6791, 31.5385, 49.2714, 86.3962, 163.85, 321.857" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.713771, 0.838092, 1.05907, 1.50256, 2.46298, 4.42689, 8.38158", \
            "0.751141, 0.87117, 1.08642, 1.52243, 2.47453, 4.43353, 8.38517", \
            "0.858502, 0.966993, 1.16586, 1.58017, 2.51045, 4.45328, 8.39511", \
            "1.20869, 1.28537, 1.44147, 1.79713, 2.65772, 4.54436, 8.45074", \
            "2.12866, 2.17592, 2.27463, 2.51219, 3.19827, 4.9012, 8.67142", \
            "3.92947, 3.96067, 4.02028, 4.17438, 4.64614, 5.9708, 9.35924", \
            "7.2428, 7.27464, 7.31387, 7.39997, 7.68549, 8.59801, 11.2705" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.360563, 0.583983, 1.03069, 1.94478, 3.78282, 7.49388, 14.8768", \
            "0.367464, 0.586556, 1.03104, 1.94428, 3.78292, 7.49353, 14.8771", \
            "0.360745, 0.585312, 1.03114, 1.9449, 3.78302, 7.49378, 14.8769", \
            "0.357745, 0.568205, 1.02005, 1.9404, 3.78182, 7.49408, 14.8765", \
            "0.348204, 0.560557, 0.998091, 1.91954, 3.76919, 7.48623, 14.8758", \
            "0.288624, 0.46891, 0.926118, 1.88116, 3.74535, 7.48601, 14.876", \
            "0.319861, 0.366236, 0.774836, 1.74978, 3.67695, 7.46614, 14.8841" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.939755, 1.05436, 1.21234, 1.5255, 2.24955, 3.79448, 6.94861", \
            "0.974114, 1.08639, 1.2417, 1.54963, 2.26633, 3.80462, 6.95474", \
            "1.06092, 1.16695, 1.31497, 1.61042, 2.30875, 3.83055, 6.96973", \
            "1.32928, 1.41593, 1.54237, 1.80414, 2.45079, 3.92144, 7.02491", \
            "2.16917, 2.22042, 2.2917, 2.46711, 2.98494, 4.29774, 7.26958", \
            "3.83744, 3.87699, 3.92605, 4.04227, 4.39995, 5.40024, 8.02004", \
            "6.90091, 6.94956, 6.99176, 7.06569, 7.28703, 7.97142, 9.9833" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.335761, 0.452739, 0.736116, 1.35214, 2.64036, 5.27801, 10.4821", \
            "0.332037, 0.452745, 0.737691, 1.35072, 2.6392, 5.27716, 10.4819", \
            "0.331182, 0.454808, 0.73707, 1.35128, 2.63962, 5.27745, 10.4819", \
            "0.31117, 0.434685, 0.727459, 1.34925, 2.63906, 5.2778, 10.482", \
            "0.292902, 0.390057, 0.68045, 1.30826, 2.61276, 5.26889, 10.4807", \
            "0.310979, 0.359507, 0.611029, 1.25784, 2.56905, 5.25102, 10.4762", \
            "0.452612, 0.39271, 0.524548, 1.11979, 2.46987, 5.20985, 10.4775" \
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
            "0.853368, 0.858899, 0.865035, 0.870827, 0.875808, 0.879883, 0.881755", \
            "0.847485, 0.853226, 0.859341, 0.865119, 0.870094, 0.873932, 0.876014", \
            "0.840472, 0.846333, 0.852455, 0.858178, 0.863111, 0.866858, 0.869081", \
            "0.83505, 0.84112, 0.847355, 0.85296, 0.857727, 0.861322, 0.863616", \
            "0.839482, 0.845846, 0.852313, 0.857842, 0.862367, 0.86579, 0.868086", \
            "0.861143, 0.867759, 0.874598, 0.880053, 0.884289, 0.887465, 0.889555", \
            "0.913555, 0.92024, 0.927388, 0.933144, 0.937212, 0.940125, 0.942154" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.930886, 0.939832, 0.948476, 0.956002, 0.960811, 0.963807, 0.967097", \
            "0.925353, 0.933781, 0.942841, 0.949908, 0.954711, 0.958393, 0.961226", \
            "0.915757, 0.924152, 0.933281, 0.940429, 0.94527, 0.948728, 0.951666", \
            "0.903644, 0.911776, 0.920823, 0.928209, 0.933258, 0.936817, 0.939737", \
            "0.89988, 0.907456, 0.916521, 0.924434, 0.930066, 0.933936, 0.936998", \
            "0.910974, 0.917701, 0.926511, 0.935016, 0.941484, 0.946029, 0.949328", \
            "0.956624, 0.961932, 0.969984, 0.978854, 0.986281, 0.991745, 0.995679" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.485174, 0.492385, 0.501222, 0.507126, 0.511526, 0.515042, 0.516564", \
            "0.484268, 0.491444, 0.499967, 0.506291, 0.510782, 0.51406, 0.516143", \
            "0.481106, 0.488275, 0.496713, 0.503549, 0.508405, 0.511747, 0.51383", \
            "0.475405, 0.482091, 0.490152, 0.49757, 0.5031, 0.506842, 0.509276", \
            "0.47498, 0.480274, 0.487476, 0.495372, 0.501849, 0.506418, 0.509342", \
            "0.488416, 0.491681, 0.497415, 0.504776, 0.511845, 0.517257, 0.520741", \
            "0.545418, 0.545997, 0.54883, 0.553963, 0.560331, 0.566097, 0.570003" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.685081, 0.693436, 0.702328, 0.709761, 0.71623, 0.721123, 0.725804", \
            "0.686379, 0.694276, 0.702954, 0.710858, 0.716963, 0.722192, 0.727087", \
            "0.68268, 0.690204, 0.699057, 0.707033, 0.71351, 0.718883, 0.723688", \
            "0.677963, 0.684919, 0.693638, 0.702134, 0.709307, 0.715116, 0.72018", \
            "0.678325, 0.684003, 0.692131, 0.701042, 0.709059, 0.715593, 0.72107", \
            "0.696681, 0.700464, 0.707122, 0.715724, 0.724376, 0.731774, 0.737736", \
            "0.762385, 0.763611, 0.768003, 0.775247, 0.783831, 0.791931, 0.798633" \
          );
        }
      }
    }
  }
}
