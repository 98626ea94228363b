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
    cell_leakage_power : 36.5236;
    leakage_power () {
      when : "!A";
      value : 35.3959;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 37.6512;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.615154;
      rise_capacitance : 0.615154;
      fall_capacitance : 0.615124;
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
            "6.73923, 9.75417, 15.6627, 27.3793, 50.7379, 97.4129, 190.729", \
            "8.27654, 11.2968, 17.2336, 28.9768, 52.3573, 99.0446, 192.368", \
            "11.2795, 14.4436, 20.3901, 32.1644, 55.5764, 102.286, 195.623", \
            "15.6572, 20.1638, 26.7792, 38.5737, 62.0207, 108.763, 202.124", \
            "21.6626, 28.2942, 37.8522, 51.447, 74.9424, 121.726, 215.123", \
            "29.6399, 39.3381, 53.4272, 73.1759, 100.782, 147.676, 241.131", \
            "40.1897, 53.9796, 74.4933, 103.608, 143.793, 199.445, 293.141" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.88694, 15.2591, 28.0293, 53.5791, 104.682, 206.896, 411.325", \
            "9.36561, 15.4112, 28.0244, 53.575, 104.683, 206.896, 411.325", \
            "11.3187, 16.7887, 28.6506, 53.6001, 104.683, 206.896, 411.325", \
            "16.2795, 21.1077, 31.7982, 55.2352, 104.845, 206.896, 411.325", \
            "23.8837, 30.5331, 40.7603, 61.9221, 108.449, 207.342, 411.325", \
            "35.2789, 44.9154, 59.0288, 80.0536, 122.197, 214.917, 412.356", \
            "52.2311, 66.3471, 86.8744, 116.013, 158.654, 242.788, 427.878" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01818, 8.53645, 13.4939, 23.3369, 42.9728, 82.1812, 160.465", \
            "7.51292, 10.06, 15.0432, 24.9073, 44.5581, 83.7759, 162.067", \
            "10.2435, 13.1334, 18.143, 28.0358, 47.7104, 86.9449, 165.25", \
            "14.0855, 18.2494, 24.3571, 34.3138, 54.0166, 93.2771, 171.605", \
            "19.3487, 25.3944, 34.1853, 46.7378, 66.6529, 105.949, 184.315", \
            "26.321, 35.0769, 47.878, 66.0076, 91.4842, 131.317, 209.744", \
            "35.3052, 47.8388, 66.3625, 92.7758, 129.625, 180.962, 260.605" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.9467, 11.8744, 21.8111, 41.7091, 81.5001, 161.082, 320.249", \
            "7.46162, 12.1329, 21.8276, 41.7117, 81.4977, 161.08, 320.248", \
            "9.49182, 13.6128, 22.6577, 41.8386, 81.499, 161.081, 320.248", \
            "13.6921, 17.874, 25.9518, 43.7963, 81.9082, 161.081, 320.248", \
            "20.2266, 25.8514, 34.7546, 50.8026, 86.1735, 162.078, 320.249", \
            "30.6105, 38.4226, 50.2367, 68.3873, 100.532, 170.976, 322.455", \
            "47.0057, 58.2191, 74.7299, 98.9986, 135.685, 200.042, 340.635" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.272335, 0.400404, 0.65158, 1.1498, 2.14384, 4.12719, 8.09271", \
            "0.321796, 0.454595, 0.710411, 1.21143, 2.20471, 4.18947, 8.15551", \
            "0.524371, 0.570694, 0.827289, 1.33137, 2.32682, 4.31306, 8.27986", \
            "1.0024, 1.0227, 1.07183, 1.57249, 2.57155, 4.5594, 8.52776", \
            "1.88048, 1.95773, 2.01513, 2.07765, 3.06259, 5.0521, 9.023", \
            "3.45824, 3.66669, 3.8613, 3.99747, 4.11119, 6.04271, 10.0133", \
            "6.39371, 6.76096, 7.23044, 7.66404, 7.96058, 8.17938, 12.0029" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.30892, 0.551365, 0.99996, 1.92517, 3.76755, 7.4517, 14.8203", \
            "0.231734, 0.4842, 1.00758, 1.92469, 3.7667, 7.45125, 14.8204", \
            "0.0793417, 0.330549, 0.854064, 1.88342, 3.7671, 7.4518, 14.8204", \
            "0.0597645, 0.110601, 0.600465, 1.613, 3.65085, 7.45165, 14.8203", \
            "0.344416, 0.23371, 0.229525, 1.13028, 3.1289, 7.1884, 14.8201", \
            "0.86811, 0.806862, 0.598707, 0.503287, 2.20954, 6.16653, 14.2653", \
            "1.55489, 1.78751, 1.73399, 1.33244, 1.07111, 4.36402, 12.2406" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.235795, 0.338364, 0.541491, 0.94267, 1.74155, 3.33675, 6.52175", \
            "0.290291, 0.399681, 0.602431, 1.00565, 1.80591, 3.40152, 6.58674", \
            "0.524604, 0.522414, 0.725165, 1.13121, 1.93262, 3.52937, 6.71541", \
            "1.00887, 1.02636, 1.03237, 1.38175, 2.18525, 3.78437, 6.97186", \
            "1.91433, 1.97936, 2.02654, 2.05251, 2.69352, 4.29333, 7.48394", \
            "3.59622, 3.75958, 3.91551, 4.02488, 4.08541, 5.31698, 8.5066", \
            "6.76277, 7.07071, 7.44041, 7.78367, 8.02048, 8.15047, 10.562" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.206075, 0.38053, 0.700835, 1.3508, 2.64118, 5.224, 10.3883", \
            "0.116548, 0.303852, 0.690065, 1.34744, 2.64202, 5.224, 10.3891", \
            "0.0166951, 0.163718, 0.545957, 1.27182, 2.64087, 5.2248, 10.3888", \
            "0.0224971, 0.0363538, 0.298417, 1.0152, 2.46856, 5.22395, 10.3889", \
            "0.133302, 0.109097, 0.0470064, 0.551752, 1.95999, 4.85465, 10.3884", \
            "0.353395, 0.359741, 0.29154, 0.183118, 1.06816, 3.85133, 9.62241", \
            "0.560536, 0.726832, 0.786224, 0.675058, 0.447104, 2.11192, 7.63898" \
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
            "0.24081, 0.247662, 0.252627, 0.255494, 0.246912, 0.190276, 0.0141399", \
            "0.233339, 0.240795, 0.248301, 0.253094, 0.246172, 0.191058, 0.0163011", \
            "0.227452, 0.233501, 0.241344, 0.248226, 0.244095, 0.191655, 0.0190555", \
            "0.228401, 0.230287, 0.235212, 0.242085, 0.240686, 0.192599, 0.02402", \
            "0.240424, 0.237747, 0.236793, 0.239067, 0.238069, 0.195794, 0.0343327", \
            "0.275574, 0.266975, 0.257748, 0.250392, 0.24387, 0.206884, 0.0564294", \
            "0.357542, 0.341434, 0.320909, 0.298321, 0.277022, 0.24012, 0.105126" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "-0.0474687, -0.04129, -0.0378444, -0.0348912, -0.0340958, -0.033293, -0.0327292", \
            "-0.0554419, -0.04791, -0.0420217, -0.0375912, -0.0353901, -0.0338546, -0.0326141", \
            "-0.0628488, -0.0557864, -0.0482306, -0.0417745, -0.0376762, -0.0348507, -0.0327368", \
            "-0.0649846, -0.0611667, -0.0548221, -0.047397, -0.0413033, -0.0365549, -0.0326674", \
            "-0.0561253, -0.0573873, -0.056152, -0.0515661, -0.0453342, -0.0387296, -0.0321742", \
            "-0.0253633, -0.0334537, -0.0408205, -0.0449248, -0.0443179, -0.0388751, -0.0297668", \
            "0.0511703, 0.0334493, 0.0129603, -0.00682532, -0.0217027, -0.0268411, -0.0199537" \
          );
        }
      }
    }
  }
}
