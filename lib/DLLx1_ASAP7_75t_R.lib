library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit fd67138 on 2026-12-20 17:25 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC */
  comment : "written by vestat char at commit fd67138 on 2026-12-20 17:25 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); leakage rewritten by vestat leakage at commit f10d661 on 2026-12-21 03:19 UTC";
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
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 139.014;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 141.904;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 139.616;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 133.929;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 147.666;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 148.429;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 122.538;
      related_pg_pin : VDD;
    }
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.470019;
      rise_capacitance : 0.469723;
      fall_capacitance : 0.470019;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("26.3125, 26.375, 27.4062, 36.3438, 50.3438, 70.125, 96.625");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.465043;
      rise_capacitance : 0.465043;
      fall_capacitance : 0.431647;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.6875, 13.3438, 11.875, 10.5938, 9.8125, 10.875, 17.2188", \
            "15.9766, 14.6016, 13.1016, 11.8203, 11.0391, 11.9453, 17.9453", \
            "18.0469, 16.7031, 15.1406, 13.7969, 12.8281, 13.3281, 18.3594", \
            "22.1094, 20.7969, 19.0781, 17.3281, 15.8281, 15.3906, 18.2969", \
            "28.7891, 27.5078, 25.5703, 23.2891, 20.8828, 19.1016, 19.2578", \
            "38.5547, 37.2422, 35.0859, 32.3047, 28.9922, 25.6797, 23.3359", \
            "51.9141, 50.4766, 48.1328, 45.0391, 41.1328, 36.5703, 32.1328" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.0625, 7.4375, 4.15625, -1.625, -10.0625, -21.2812, -35.1562", \
            "10.1562, 8.5, 5.25, -0.46875, -8.78125, -19.9375, -33.8125", \
            "12.1094, 10.4531, 7.26562, 1.64062, -6.57812, -17.7656, -31.8281", \
            "16.25, 14.5938, 11.4062, 5.78125, -2.4375, -13.7812, -28.3438", \
            "24.4141, 22.7578, 19.4141, 13.6016, 5.10156, -6.71094, -22.1797", \
            "36.0156, 34.3594, 31.0469, 25.0781, 16.3594, 4.04688, -12.4531", \
            "51.9141, 50.2891, 46.9766, 40.9453, 32.1328, 19.4453, 2.13281" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.822401, 0.849264, 0.955469, 1.24835, 2.22342, 4.14187, 7.87386", \
            "0.836037, 0.879945, 0.925213, 1.26244, 2.24087, 4.1486, 7.84681", \
            "0.944452, 0.972885, 1.04323, 1.33755, 2.24955, 4.13594, 7.88166", \
            "1.18313, 1.21034, 1.31488, 1.60614, 2.4432, 4.22801, 7.94401", \
            "2.08476, 2.09537, 2.17565, 2.39081, 2.94627, 4.58907, 8.1365", \
            "3.82574, 3.83424, 3.86433, 4.03165, 4.47647, 5.67122, 8.77027", \
            "6.92218, 6.91371, 6.95545, 7.11102, 7.41731, 8.21023, 10.58" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.43395, 1.27486, 1.33389, 1.62308, 2.63264, 4.72182, 8.71371", \
            "1.41163, 1.37974, 1.34606, 1.63161, 2.63274, 4.72709, 8.69683", \
            "1.4608, 1.3992, 1.37939, 1.67088, 2.65321, 4.74963, 8.7237", \
            "1.50041, 1.52046, 1.57035, 1.83309, 2.77172, 4.83057, 8.80184", \
            "2.1678, 2.18909, 2.20596, 2.44083, 3.18708, 5.12416, 9.01001", \
            "3.71483, 3.7271, 3.7567, 3.91907, 4.44823, 6.01347, 9.58225", \
            "6.68328, 6.70483, 6.72197, 6.85572, 7.19589, 8.28389, 11.2048" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.35938, -7.48438, -6.29688, -4.67188, -2.32812, 0.921875, 5.20312", \
            "-9.64844, -8.74219, -7.58594, -5.99219, -3.64844, -0.398438, 3.88281", \
            "-11.7188, -10.8125, -9.65625, -8, -5.65625, -2.40625, 1.875", \
            "-15.7422, -14.6797, -13.2422, -11.3359, -8.86719, -5.58594, -1.30469", \
            "-21.7188, -20.5625, -18.75, -16.4062, -13.5, -9.9375, -5.6875", \
            "-30.2734, -28.9609, -26.8672, -24.0234, -20.4609, -16.1484, -11.2734", \
            "-41.6406, -40.2344, -37.8906, -34.7031, -30.6094, -25.5781, -19.6719" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.9375, 0.375, 3.28125, 8.5625, 16.2812, 26.625, 40.0625", \
            "-2.14844, -0.804688, 2.03906, 7.22656, 14.8828, 25.2578, 38.6953", \
            "-4.29688, -2.89062, -0.109375, 5.04688, 12.7344, 23.2031, 36.7344", \
            "-8.82812, -7.32812, -4.39062, 0.796875, 8.64062, 19.4844, 33.5469", \
            "-15.9766, -14.4453, -11.3516, -6.00781, 1.99219, 13.3359, 28.2109", \
            "-26.3281, -24.7969, -21.6094, -16.0781, -7.85938, 3.85938, 19.7031", \
            "-40.7812, -39.2188, -36.0312, -30.2812, -21.9375, -9.96875, 6.625" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.610161, 0.614556, 0.805632, 1.34626, 2.41411, 4.46159, 8.33902", \
            "0.633712, 0.652636, 0.811064, 1.34901, 2.40864, 4.45248, 8.33578", \
            "0.732068, 0.779717, 0.926962, 1.39459, 2.41565, 4.4445, 8.34487", \
            "1.15726, 1.18362, 1.29914, 1.65178, 2.54036, 4.48652, 8.33025", \
            "2.10386, 2.12068, 2.17357, 2.41167, 3.0918, 4.77765, 8.43538", \
            "3.88951, 3.89747, 3.93403, 4.062, 4.50224, 5.79183, 9.01759", \
            "7.14403, 7.1329, 7.15414, 7.22174, 7.47341, 8.30529, 10.7997" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.884904, 0.948635, 1.08666, 1.5303, 2.58075, 4.71664, 8.72079", \
            "0.948075, 0.978942, 1.09164, 1.54005, 2.59233, 4.72457, 8.7218", \
            "1.0335, 1.06308, 1.15741, 1.61553, 2.65679, 4.74868, 8.7342", \
            "1.34519, 1.3644, 1.42491, 1.8014, 2.78638, 4.84524, 8.79277", \
            "2.21273, 2.21425, 2.26121, 2.48825, 3.29685, 5.17643, 9.01745", \
            "3.8741, 3.88203, 3.90447, 4.03721, 4.56611, 6.10045, 9.64232", \
            "6.9421, 6.94616, 6.97319, 7.05378, 7.36789, 8.42319, 11.3201" \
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
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.3806, 33.2021, 39.8996, 52.0453, 75.5432, 122.305, 215.727", \
            "30.9203, 34.739, 41.439, 53.5841, 77.0833, 123.844, 217.266", \
            "34.0634, 37.8837, 44.5837, 56.73, 80.2289, 126.989, 220.41", \
            "39.9663, 43.7819, 50.481, 62.6353, 86.1402, 132.903, 226.324", \
            "49.1896, 53.0246, 59.7576, 71.9326, 95.4476, 142.217, 235.641", \
            "62.0658, 65.9525, 72.7367, 84.955, 108.495, 155.277, 248.706", \
            "79.55, 83.528, 90.4088, 102.711, 126.285, 173.076, 266.515" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.6938, 19.0439, 31.3465, 56.2024, 106.6, 208.371, 412.907", \
            "12.7153, 19.0195, 31.3431, 56.1972, 106.599, 208.371, 412.908", \
            "12.7098, 19.0312, 31.3413, 56.1952, 106.598, 208.371, 412.907", \
            "12.7301, 19.0517, 31.3572, 56.205, 106.597, 208.369, 412.907", \
            "12.9125, 19.2401, 31.4862, 56.2797, 106.633, 208.377, 412.908", \
            "13.3743, 19.6093, 31.7687, 56.4733, 106.734, 208.414, 412.92", \
            "14.2412, 20.3397, 32.348, 56.8527, 106.947, 208.496, 412.931" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "43.7245, 47.3869, 53.4611, 64.0766, 84.01, 123.386, 201.909", \
            "45.2363, 48.9007, 54.9744, 65.5892, 85.5229, 124.9, 203.427", \
            "48.3627, 52.0275, 58.1009, 68.7159, 88.6492, 128.026, 206.561", \
            "54.2065, 57.872, 63.9477, 74.5618, 94.494, 133.872, 212.418", \
            "63.0389, 66.7072, 72.7853, 83.4003, 103.332, 142.709, 221.268", \
            "75.2147, 78.8867, 84.9684, 95.5858, 115.51, 154.886, 233.454", \
            "91.5101, 95.1835, 101.27, 111.899, 131.831, 171.201, 249.766" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9259, 16.9291, 26.447, 45.395, 84.0182, 162.623, 321.241", \
            "11.9555, 16.8969, 26.4496, 45.3977, 84.0248, 162.624, 321.241", \
            "11.9542, 16.9073, 26.4457, 45.3974, 84.0234, 162.624, 321.241", \
            "11.9383, 16.9143, 26.4463, 45.3929, 84.025, 162.624, 321.241", \
            "11.9428, 16.8846, 26.442, 45.3938, 84.0254, 162.625, 321.242", \
            "11.9389, 16.9155, 26.4455, 45.3889, 84.0231, 162.622, 321.24", \
            "11.9044, 16.9281, 26.4532, 45.4093, 84.0332, 162.629, 321.236" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.0461, 1.13794, 1.31387, 1.69091, 2.58136, 4.49394, 8.41739", \
            "1.0833, 1.17186, 1.34653, 1.71553, 2.59752, 4.50337, 8.42242", \
            "1.18194, 1.26456, 1.4274, 1.78032, 2.64086, 4.5285, 8.43593", \
            "1.54119, 1.60553, 1.73646, 2.03684, 2.81972, 4.63524, 8.49419", \
            "2.60545, 2.65085, 2.72837, 2.92757, 3.52158, 5.09823, 8.76156", \
            "4.70567, 4.72894, 4.77489, 4.89313, 5.27777, 6.44474, 9.6193", \
            "8.56828, 8.58878, 8.61692, 8.68465, 8.91047, 9.65957, 12.0299" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.41522, 0.609198, 1.0442, 1.95167, 3.78651, 7.49369, 14.8784", \
            "0.391217, 0.607067, 1.04252, 1.95043, 3.78557, 7.49309, 14.8782", \
            "0.397586, 0.606633, 1.04246, 1.95076, 3.78612, 7.49334, 14.878", \
            "0.410683, 0.610324, 1.04332, 1.95053, 3.78511, 7.49279, 14.8787", \
            "0.409718, 0.602965, 1.03634, 1.94607, 3.78213, 7.49254, 14.8782", \
            "0.401815, 0.584661, 1.02302, 1.93489, 3.77628, 7.48979, 14.8781", \
            "0.455758, 0.573193, 0.99792, 1.92281, 3.76207, 7.48223, 14.8766" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.35693, 1.43109, 1.55672, 1.81409, 2.45264, 3.9202, 7.02706", \
            "1.38499, 1.45853, 1.58067, 1.83514, 2.46824, 3.9297, 7.03271", \
            "1.4595, 1.52813, 1.64558, 1.89153, 2.51041, 3.95629, 7.04794", \
            "1.76342, 1.82213, 1.92169, 2.136, 2.69963, 4.0791, 7.11782", \
            "2.7413, 2.77994, 2.84652, 2.99536, 3.41971, 4.58704, 7.4206", \
            "4.72696, 4.74896, 4.78839, 4.87835, 5.15021, 5.99, 8.36145", \
            "8.46024, 8.47311, 8.49548, 8.54724, 8.70519, 9.2263, 10.9158" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.308762, 0.454604, 0.738519, 1.35497, 2.65824, 5.27614, 10.4839", \
            "0.318761, 0.45308, 0.725463, 1.35093, 2.65744, 5.27529, 10.485", \
            "0.309099, 0.452618, 0.731095, 1.35199, 2.65735, 5.27489, 10.4847", \
            "0.327932, 0.450327, 0.725429, 1.35507, 2.6584, 5.27619, 10.4845", \
            "0.323432, 0.451503, 0.72405, 1.35259, 2.65815, 5.27564, 10.4849", \
            "0.327876, 0.451424, 0.723024, 1.35568, 2.65852, 5.27584, 10.4853", \
            "0.316977, 0.458783, 0.741479, 1.35685, 2.65973, 5.27534, 10.4833" \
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
            "21.8812, 25.676, 32.3468, 44.4839, 68.0209, 114.83, 208.301", \
            "23.1609, 26.9554, 33.6262, 45.7682, 69.3116, 116.127, 209.603", \
            "25.3163, 29.1057, 35.7801, 47.9297, 71.4814, 118.304, 211.787", \
            "29.3482, 33.1547, 39.8418, 52.0063, 75.5692, 122.402, 215.892", \
            "35.9992, 39.9341, 46.7507, 59.0126, 82.6112, 129.465, 222.971", \
            "45.8139, 49.9847, 56.9968, 69.3632, 93.0653, 139.986, 233.505", \
            "59.2689, 63.9678, 71.4187, 83.9962, 107.703, 154.643, 248.24" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.7425, 18.9527, 31.2341, 56.0941, 106.518, 208.349, 412.904", \
            "12.742, 18.9655, 31.242, 56.0984, 106.517, 208.348, 412.904", \
            "12.7514, 18.9612, 31.2423, 56.0974, 106.517, 208.348, 412.904", \
            "12.919, 19.1367, 31.3444, 56.1443, 106.534, 208.353, 412.906", \
            "13.7474, 19.9059, 31.9437, 56.5493, 106.752, 208.425, 412.921", \
            "15.3696, 21.3326, 33.0841, 57.3526, 107.221, 208.689, 413.069", \
            "18.5627, 24.3422, 35.5001, 58.932, 108.095, 209.109, 413.3" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.6964, 29.3976, 35.562, 46.1477, 66.0732, 105.391, 183.721", \
            "26.9188, 30.6199, 36.786, 47.3747, 67.3054, 106.633, 184.975", \
            "29.1175, 32.8137, 38.9805, 49.5736, 69.5114, 108.853, 187.215", \
            "33.47, 37.1625, 43.3346, 53.9383, 73.8887, 113.254, 191.651", \
            "40.9161, 44.7743, 51.1068, 61.8022, 81.7924, 121.195, 199.655", \
            "51.9399, 56.1168, 62.7857, 73.7435, 93.8923, 133.38, 211.914", \
            "67.6864, 72.4216, 79.6816, 91.052, 111.347, 150.875, 229.571" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.9526, 17.0059, 26.4803, 45.4159, 83.9902, 162.598, 321.241", \
            "11.9696, 17.0021, 26.4819, 45.4172, 83.9924, 162.598, 321.242", \
            "11.9705, 17.0168, 26.4894, 45.4185, 83.9912, 162.598, 321.242", \
            "12.0166, 17.085, 26.5273, 45.4383, 83.9934, 162.598, 321.242", \
            "12.9997, 17.9587, 27.2337, 45.9223, 84.2497, 162.689, 321.272", \
            "14.7518, 19.7004, 28.8185, 47.1753, 85.0815, 163.145, 321.484", \
            "17.7155, 22.7298, 31.5784, 49.3036, 86.4261, 163.87, 321.849" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.719152, 0.842843, 1.06375, 1.50739, 2.46696, 4.43084, 8.38533", \
            "0.755397, 0.87534, 1.09097, 1.52709, 2.47859, 4.43727, 8.38889", \
            "0.862739, 0.970705, 1.16994, 1.58445, 2.5141, 4.45679, 8.39867", \
            "1.21092, 1.28771, 1.444, 1.79971, 2.66113, 4.54756, 8.45387", \
            "2.12967, 2.17693, 2.27596, 2.51378, 3.20048, 4.90373, 8.67416", \
            "3.93018, 3.96139, 4.0212, 4.17559, 4.64808, 5.9729, 9.36168", \
            "7.24449, 7.276, 7.31545, 7.40143, 7.6873, 8.60042, 11.2729" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.362576, 0.584474, 1.03144, 1.94599, 3.78471, 7.49523, 14.8785", \
            "0.370278, 0.587749, 1.03186, 1.94543, 3.78487, 7.49513, 14.8789", \
            "0.365171, 0.586577, 1.03198, 1.94605, 3.78496, 7.49513, 14.8788", \
            "0.353793, 0.570162, 1.02083, 1.94169, 3.78381, 7.49548, 14.8781", \
            "0.340845, 0.560546, 0.998472, 1.92053, 3.77153, 7.48748, 14.8775", \
            "0.286533, 0.478415, 0.924953, 1.88377, 3.74713, 7.48801, 14.8775", \
            "0.309078, 0.361746, 0.772193, 1.75028, 3.67807, 7.46839, 14.8858" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.940982, 1.05522, 1.2126, 1.52635, 2.25054, 3.79544, 6.94972", \
            "0.97533, 1.08721, 1.24183, 1.55039, 2.26727, 3.80558, 6.95578", \
            "1.06167, 1.16733, 1.31474, 1.61091, 2.30946, 3.83133, 6.97075", \
            "1.32962, 1.41639, 1.54244, 1.80476, 2.4517, 3.92249, 7.02619", \
            "2.17083, 2.22187, 2.29261, 2.46842, 2.9864, 4.29938, 7.27139", \
            "3.83864, 3.87828, 3.92752, 4.04415, 4.40226, 5.40235, 8.0226", \
            "6.90379, 6.95208, 6.99396, 7.06822, 7.28957, 7.97463, 9.98639" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.335263, 0.452266, 0.738532, 1.35205, 2.64146, 5.27971, 10.4846", \
            "0.331415, 0.452658, 0.73498, 1.35093, 2.64121, 5.27876, 10.4844", \
            "0.328167, 0.455656, 0.737626, 1.35152, 2.64111, 5.2791, 10.4844", \
            "0.314096, 0.435831, 0.730439, 1.34927, 2.64033, 5.2796, 10.4845", \
            "0.293366, 0.39069, 0.681047, 1.30868, 2.61437, 5.27094, 10.4832", \
            "0.3055, 0.360932, 0.612015, 1.25702, 2.57134, 5.25382, 10.4788", \
            "0.45167, 0.384641, 0.533069, 1.11968, 2.47239, 5.21154, 10.4801" \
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
            "1.06382, 1.07235, 1.08044, 1.08367, 1.06458, 0.987354, 0.789679", \
            "1.05788, 1.06641, 1.07464, 1.0779, 1.05976, 0.982857, 0.785834", \
            "1.0483, 1.0568, 1.06516, 1.06878, 1.05176, 0.976755, 0.780519", \
            "1.0393, 1.04744, 1.05592, 1.06056, 1.04597, 0.974495, 0.781145", \
            "1.03628, 1.04402, 1.0526, 1.05886, 1.05041, 0.987967, 0.802854", \
            "1.05158, 1.05821, 1.06658, 1.07417, 1.07429, 1.03255, 0.87074", \
            "1.10296, 1.10837, 1.116, 1.12413, 1.12999, 1.11739, 1.00878" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.19292, 1.20076, 1.2091, 1.21664, 1.22261, 1.22739, 1.23205", \
            "1.18687, 1.19491, 1.2031, 1.21047, 1.21644, 1.22123, 1.22607", \
            "1.17891, 1.18697, 1.19531, 1.20257, 1.20848, 1.21329, 1.21821", \
            "1.17396, 1.18198, 1.19039, 1.19773, 1.20373, 1.20861, 1.21348", \
            "1.17686, 1.18491, 1.19356, 1.2009, 1.2068, 1.21152, 1.21625", \
            "1.19634, 1.2043, 1.21291, 1.22019, 1.22589, 1.23043, 1.23458", \
            "1.24927, 1.25702, 1.26554, 1.27251, 1.27791, 1.28214, 1.28577" \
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
            "0.488737, 0.497403, 0.505226, 0.510679, 0.49654, 0.427085, 0.236394", \
            "0.487614, 0.495811, 0.50392, 0.509319, 0.496191, 0.427543, 0.237684", \
            "0.484682, 0.492381, 0.500508, 0.506519, 0.495297, 0.429276, 0.241559", \
            "0.479244, 0.486144, 0.494298, 0.501015, 0.493159, 0.43227, 0.249166", \
            "0.47934, 0.484821, 0.491993, 0.499623, 0.497378, 0.446997, 0.27484", \
            "0.493907, 0.497285, 0.50296, 0.510257, 0.514046, 0.48342, 0.337069", \
            "0.552515, 0.553173, 0.555958, 0.561068, 0.567003, 0.560214, 0.466182" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.676763, 0.685084, 0.693965, 0.702191, 0.708876, 0.715155, 0.720908", \
            "0.677461, 0.685632, 0.694732, 0.702745, 0.709567, 0.716208, 0.722715", \
            "0.673695, 0.68159, 0.690634, 0.698799, 0.706005, 0.71327, 0.720716", \
            "0.668988, 0.676123, 0.685093, 0.693849, 0.701725, 0.710103, 0.719342", \
            "0.669057, 0.674932, 0.683391, 0.692641, 0.701278, 0.710778, 0.722687", \
            "0.687096, 0.691195, 0.698258, 0.707322, 0.716518, 0.726254, 0.740515", \
            "0.752187, 0.753753, 0.758636, 0.766515, 0.77579, 0.785033, 0.798391" \
          );
        }
      }
    }
  }
}
