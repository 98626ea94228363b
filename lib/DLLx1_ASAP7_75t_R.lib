library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit e2678cf on 2026-12-21 09:04 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit e2678cf on 2026-12-21 09:04 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
            "14.6875, 13.3125, 11.8438, 10.5938, 9.8125, 10.875, 17.1875", \
            "15.9375, 14.5938, 13.0625, 11.8438, 11.0625, 11.9688, 17.9062", \
            "18.0469, 16.6719, 15.1094, 13.7969, 12.8281, 13.3594, 18.3594", \
            "22.0703, 20.7891, 19.0703, 17.3203, 15.8203, 15.4141, 18.2891", \
            "28.7891, 27.4766, 25.5703, 23.2891, 20.8828, 19.1016, 19.2578", \
            "38.5547, 37.2109, 35.0547, 32.2734, 28.9609, 25.6484, 23.3359", \
            "51.875, 50.4375, 48.125, 45, 41.125, 36.5625, 32.0938" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "9.25781, 7.66406, 4.35156, -1.46094, -9.96094, -21.2109, -35.1172", \
            "10.3906, 8.70312, 5.42188, -0.296875, -8.67188, -19.8906, -33.7969", \
            "12.3047, 10.6797, 7.46094, 1.77344, -6.47656, -17.6953, -31.7891", \
            "16.4453, 14.7891, 11.5703, 5.91406, -2.30469, -13.6797, -28.3047", \
            "24.6094, 22.9219, 19.6094, 13.7344, 5.23438, -6.60938, -22.1094", \
            "36.2109, 34.5547, 31.2422, 25.2422, 16.5234, 4.14844, -12.3828", \
            "52.1094, 50.4844, 47.2031, 41.1406, 32.2969, 19.6094, 2.23438" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.815644, 0.849234, 0.953789, 1.24684, 2.22585, 4.15303, 7.84376", \
            "0.855858, 0.880832, 0.941832, 1.26519, 2.24113, 4.15055, 7.84129", \
            "0.939131, 0.973397, 1.0445, 1.33739, 2.2476, 4.13951, 7.87908", \
            "1.18349, 1.20947, 1.30527, 1.6074, 2.4291, 4.21707, 7.94476", \
            "2.08398, 2.10202, 2.16951, 2.39083, 2.97046, 4.57625, 8.13591", \
            "3.82208, 3.82876, 3.89102, 4.03266, 4.47814, 5.67387, 8.76716", \
            "6.92247, 6.92927, 6.95547, 7.08893, 7.45139, 8.23907, 10.5726" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.41479, 1.27453, 1.35066, 1.63079, 2.63854, 4.72191, 8.71331", \
            "1.44917, 1.37266, 1.34927, 1.63032, 2.63489, 4.72568, 8.71541", \
            "1.47111, 1.43581, 1.40824, 1.67719, 2.65511, 4.74976, 8.72316", \
            "1.52295, 1.53224, 1.57324, 1.83916, 2.77364, 4.83224, 8.80617", \
            "2.17387, 2.1848, 2.23101, 2.44927, 3.19167, 5.12521, 8.99507", \
            "3.74101, 3.72927, 3.75893, 3.91963, 4.45429, 6.01253, 9.58172", \
            "6.68219, 6.70417, 6.74262, 6.84244, 7.19688, 8.30699, 11.2043" \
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
            "-0.9375, 0.375, 3.28125, 8.5625, 16.25, 26.625, 40.0625", \
            "-2.14844, -0.804688, 2.03906, 7.22656, 14.8828, 25.2578, 38.6953", \
            "-4.29688, -2.89062, -0.109375, 5.04688, 12.7344, 23.2031, 36.7344", \
            "-8.82812, -7.32812, -4.39062, 0.796875, 8.64062, 19.4844, 33.5469", \
            "-15.9766, -14.4453, -11.3828, -6.03906, 1.99219, 13.3047, 28.2109", \
            "-26.3281, -24.7969, -21.6094, -16.0781, -7.85938, 3.85938, 19.7031", \
            "-40.7812, -39.2188, -36.0312, -30.2812, -21.9375, -9.96875, 6.625" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.610173, 0.614529, 0.805632, 1.34626, 2.41411, 4.4616, 8.33902", \
            "0.633712, 0.65264, 0.812227, 1.34901, 2.40864, 4.45249, 8.33578", \
            "0.732068, 0.779709, 0.926963, 1.39459, 2.41565, 4.4445, 8.34487", \
            "1.15726, 1.18362, 1.29914, 1.65178, 2.54036, 4.48653, 8.33025", \
            "2.10386, 2.12068, 2.17357, 2.41167, 3.0918, 4.77766, 8.43537", \
            "3.88951, 3.89747, 3.93403, 4.062, 4.50224, 5.79182, 9.0176", \
            "7.14403, 7.1329, 7.15414, 7.22174, 7.47341, 8.30529, 10.7997" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.885157, 0.948611, 1.08681, 1.53023, 2.58116, 4.71669, 8.72079", \
            "0.926874, 0.979268, 1.09202, 1.54015, 2.59243, 4.72461, 8.72181", \
            "1.03594, 1.05396, 1.1601, 1.61568, 2.65691, 4.74871, 8.73421", \
            "1.3532, 1.36434, 1.42642, 1.79556, 2.78645, 4.84158, 8.79283", \
            "2.21339, 2.21442, 2.24709, 2.47024, 3.28544, 5.17113, 9.0175", \
            "3.87431, 3.89714, 3.90733, 4.04835, 4.56389, 6.10057, 9.6423", \
            "6.94224, 6.96115, 6.97336, 7.05392, 7.36814, 8.42331, 11.3084" \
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
            "29.3806, 33.2021, 39.8997, 52.0453, 75.5432, 122.305, 215.727", \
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
            "1.0461, 1.13794, 1.31386, 1.69091, 2.58136, 4.49394, 8.41739", \
            "1.08331, 1.17186, 1.34652, 1.71553, 2.59752, 4.50337, 8.42242", \
            "1.18194, 1.26456, 1.4274, 1.78033, 2.64086, 4.5285, 8.43592", \
            "1.5412, 1.60552, 1.73646, 2.03683, 2.81972, 4.63523, 8.49419", \
            "2.60544, 2.65085, 2.72837, 2.92757, 3.52159, 5.09823, 8.76156", \
            "4.70567, 4.72894, 4.77489, 4.89313, 5.27777, 6.44474, 9.6193", \
            "8.56828, 8.58878, 8.61692, 8.68465, 8.91047, 9.65957, 12.0299" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.415219, 0.609198, 1.0442, 1.95167, 3.78651, 7.49369, 14.8784", \
            "0.391213, 0.607068, 1.04252, 1.95043, 3.78557, 7.49309, 14.8782", \
            "0.397582, 0.606629, 1.04246, 1.95076, 3.78612, 7.49334, 14.878", \
            "0.410688, 0.610324, 1.04333, 1.95053, 3.78511, 7.49279, 14.8787", \
            "0.409718, 0.602965, 1.03634, 1.94607, 3.78213, 7.49254, 14.8782", \
            "0.401815, 0.584661, 1.02302, 1.93489, 3.77628, 7.48979, 14.8781", \
            "0.455759, 0.573193, 0.99792, 1.92281, 3.76207, 7.48223, 14.8766" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.35693, 1.43109, 1.55672, 1.81409, 2.45264, 3.9202, 7.02706", \
            "1.38499, 1.45853, 1.58067, 1.83513, 2.46824, 3.9297, 7.03271", \
            "1.4595, 1.52813, 1.64558, 1.89152, 2.51041, 3.95629, 7.04794", \
            "1.76342, 1.82212, 1.92168, 2.136, 2.69963, 4.0791, 7.11782", \
            "2.7413, 2.77994, 2.84652, 2.99536, 3.41972, 4.58704, 7.4206", \
            "4.72695, 4.74895, 4.78839, 4.87835, 5.15021, 5.99, 8.36143", \
            "8.46024, 8.47311, 8.49547, 8.54725, 8.70517, 9.22626, 10.9158" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.308762, 0.4546, 0.738519, 1.35497, 2.65824, 5.27619, 10.484", \
            "0.318761, 0.45308, 0.725463, 1.35093, 2.65744, 5.27529, 10.485", \
            "0.309099, 0.452613, 0.731095, 1.35199, 2.65735, 5.27494, 10.4847", \
            "0.327937, 0.450327, 0.725428, 1.35507, 2.6584, 5.27619, 10.4845", \
            "0.323432, 0.451503, 0.72405, 1.35259, 2.65815, 5.27559, 10.4849", \
            "0.327876, 0.451428, 0.723025, 1.35568, 2.65852, 5.27584, 10.4853", \
            "0.316976, 0.458783, 0.741479, 1.35685, 2.65974, 5.27534, 10.4833" \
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
            "21.8813, 25.676, 32.3468, 44.4839, 68.0209, 114.83, 208.301", \
            "23.1609, 26.9554, 33.6262, 45.7682, 69.3116, 116.127, 209.603", \
            "25.3163, 29.1057, 35.7801, 47.9297, 71.4814, 118.304, 211.787", \
            "29.3482, 33.1547, 39.8418, 52.0064, 75.5692, 122.402, 215.892", \
            "35.9992, 39.9341, 46.7507, 59.0126, 82.6112, 129.465, 222.971", \
            "45.814, 49.9847, 56.9968, 69.3632, 93.0653, 139.986, 233.505", \
            "59.2689, 63.9678, 71.4187, 83.9962, 107.703, 154.643, 248.241" \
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
            "40.9161, 44.7743, 51.1068, 61.8022, 81.7924, 121.195, 199.654", \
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
            "0.719151, 0.842841, 1.06375, 1.50739, 2.46696, 4.43079, 8.38533", \
            "0.755391, 0.875335, 1.09097, 1.5271, 2.47859, 4.43727, 8.3889", \
            "0.862737, 0.970696, 1.16994, 1.58445, 2.5141, 4.45685, 8.39873", \
            "1.21092, 1.2877, 1.444, 1.79972, 2.66112, 4.54755, 8.45381", \
            "2.12968, 2.17693, 2.27596, 2.51378, 3.20048, 4.90374, 8.67412", \
            "3.93018, 3.96139, 4.02121, 4.17559, 4.64808, 5.97294, 9.36163", \
            "7.24449, 7.276, 7.31545, 7.40144, 7.68734, 8.60045, 11.2729" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.362576, 0.584473, 1.03144, 1.94599, 3.78471, 7.49523, 14.8785", \
            "0.370278, 0.587749, 1.03186, 1.94543, 3.78487, 7.49513, 14.8789", \
            "0.365171, 0.586572, 1.03198, 1.94605, 3.78496, 7.49513, 14.8788", \
            "0.353793, 0.570157, 1.02083, 1.94169, 3.78381, 7.49548, 14.8781", \
            "0.340845, 0.560546, 0.998472, 1.92053, 3.77153, 7.48748, 14.8775", \
            "0.286533, 0.478415, 0.924953, 1.88377, 3.74713, 7.48801, 14.8775", \
            "0.309075, 0.361743, 0.772198, 1.75028, 3.67807, 7.46839, 14.8858" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.940982, 1.05522, 1.2126, 1.52635, 2.25054, 3.79544, 6.94972", \
            "0.975334, 1.08721, 1.24184, 1.55039, 2.26727, 3.80558, 6.95578", \
            "1.06168, 1.16733, 1.31474, 1.61091, 2.30946, 3.83133, 6.97075", \
            "1.32962, 1.41639, 1.54244, 1.80476, 2.4517, 3.92249, 7.02619", \
            "2.17083, 2.22187, 2.29261, 2.46842, 2.9864, 4.29938, 7.27139", \
            "3.83864, 3.87828, 3.92752, 4.04415, 4.40226, 5.40235, 8.0226", \
            "6.90379, 6.95208, 6.99396, 7.06822, 7.28959, 7.97463, 9.98639" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.335263, 0.452266, 0.738532, 1.35205, 2.64146, 5.27971, 10.4846", \
            "0.331415, 0.452658, 0.73498, 1.35093, 2.64121, 5.27876, 10.4844", \
            "0.328167, 0.455656, 0.737627, 1.35151, 2.64111, 5.2791, 10.4844", \
            "0.314096, 0.435831, 0.730439, 1.34927, 2.64033, 5.27965, 10.4845", \
            "0.293366, 0.390691, 0.681047, 1.30868, 2.61437, 5.27094, 10.4831", \
            "0.305501, 0.360932, 0.612015, 1.25702, 2.57134, 5.25382, 10.4788", \
            "0.451673, 0.38464, 0.533069, 1.11968, 2.47238, 5.21154, 10.4801" \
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
            "1.06405, 1.0728, 1.08119, 1.08696, 1.09005, 1.09134, 1.09245", \
            "1.05821, 1.06673, 1.07514, 1.08092, 1.08402, 1.08553, 1.0865", \
            "1.04869, 1.05724, 1.06569, 1.07156, 1.07468, 1.07615, 1.07697", \
            "1.03972, 1.04787, 1.05638, 1.06268, 1.06616, 1.06781, 1.06864", \
            "1.03666, 1.04443, 1.05301, 1.06005, 1.06432, 1.06646, 1.0675", \
            "1.05198, 1.05861, 1.06699, 1.07468, 1.08001, 1.08294, 1.08441", \
            "1.10336, 1.10877, 1.11643, 1.1246, 1.13104, 1.13494, 1.13706" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.20022, 1.20729, 1.21526, 1.22175, 1.22733, 1.23203, 1.23534", \
            "1.19414, 1.20146, 1.20924, 1.21596, 1.22152, 1.22573, 1.2293", \
            "1.18622, 1.19356, 1.20125, 1.20796, 1.21351, 1.21796, 1.22147", \
            "1.18121, 1.18871, 1.19646, 1.20319, 1.20869, 1.21312, 1.21666", \
            "1.18384, 1.19146, 1.19956, 1.20636, 1.21173, 1.21607, 1.21959", \
            "1.20255, 1.21028, 1.2186, 1.22548, 1.23075, 1.23492, 1.23837", \
            "1.25413, 1.26186, 1.27033, 1.27733, 1.28244, 1.28651, 1.28987" \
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
            "0.490975, 0.498487, 0.507534, 0.513634, 0.518139, 0.521689, 0.52328", \
            "0.489516, 0.497014, 0.505739, 0.512245, 0.516835, 0.520147, 0.522228", \
            "0.486409, 0.493823, 0.502451, 0.509448, 0.514409, 0.517834, 0.519915", \
            "0.480729, 0.487639, 0.49589, 0.503461, 0.509103, 0.512928, 0.515431", \
            "0.480311, 0.485794, 0.493164, 0.5012, 0.507795, 0.512434, 0.515357", \
            "0.493732, 0.497165, 0.503026, 0.510519, 0.517714, 0.523203, 0.526756", \
            "0.550761, 0.551452, 0.55437, 0.559615, 0.566109, 0.571973, 0.576017" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.683822, 0.692211, 0.701144, 0.708606, 0.715063, 0.719973, 0.724649", \
            "0.684907, 0.692849, 0.701609, 0.709528, 0.715621, 0.720845, 0.725757", \
            "0.681123, 0.688714, 0.697614, 0.705612, 0.712098, 0.717474, 0.722267", \
            "0.676258, 0.683272, 0.692048, 0.70058, 0.707776, 0.713595, 0.718661", \
            "0.676406, 0.682144, 0.690335, 0.699303, 0.707351, 0.71391, 0.71939", \
            "0.694659, 0.698487, 0.705198, 0.713852, 0.722548, 0.729985, 0.735956", \
            "0.760344, 0.761595, 0.766025, 0.773319, 0.781962, 0.790107, 0.796825" \
          );
        }
      }
    }
  }
}
