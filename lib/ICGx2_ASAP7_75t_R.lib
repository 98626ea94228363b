library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit fbb1db6 on 2026-12-22 02:42 UTC; ENA setup_rising rise_constraint from commit 1e84d81; ENA setup_rising fall_constraint from commit 1e84d81; ENA hold_rising rise_constraint from commit b89b0ea; ENA hold_rising fall_constraint from commit b89b0ea; SE setup_rising rise_constraint from commit b89b0ea; SE hold_rising rise_constraint from commit b89b0ea; SE hold_rising fall_constraint from commit b89b0ea; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit fbb1db6 on 2026-12-22 02:42 UTC; ENA setup_rising rise_constraint from commit 1e84d81; ENA setup_rising fall_constraint from commit 1e84d81; ENA hold_rising rise_constraint from commit b89b0ea; ENA hold_rising fall_constraint from commit b89b0ea; SE setup_rising rise_constraint from commit b89b0ea; SE hold_rising rise_constraint from commit b89b0ea; SE hold_rising fall_constraint from commit b89b0ea; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
  cell (ICGx2_ASAP7_75t_R) {
    area : 0.27702;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 271.866;
    leakage_power () {
      when : "!CLK & !ENA & !SE & !GCLK";
      value : 258.522;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !ENA & SE & !GCLK";
      value : 264.336;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & ENA & !SE & !GCLK";
      value : 265.512;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & ENA & SE & !GCLK";
      value : 248.783;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !ENA & !SE & !GCLK";
      value : 266.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !ENA & !SE & GCLK";
      value : 321.976;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !ENA & SE & !GCLK";
      value : 269.778;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !ENA & SE & GCLK";
      value : 285.216;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & ENA & !SE & !GCLK";
      value : 270.985;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & ENA & !SE & GCLK";
      value : 286.455;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & ENA & SE & !GCLK";
      value : 254.235;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & ENA & SE & GCLK";
      value : 269.714;
      related_pg_pin : VDD;
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.11286;
      rise_capacitance : 2.10107;
      fall_capacitance : 2.11286;
      clock : true;
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.421554;
      rise_capacitance : 0.421551;
      fall_capacitance : 0.421554;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "37.7344, 38.2969, 39.7656, 44.2969, 55.0156, 72.2656, 95.4531", \
            "39.2578, 39.8203, 41.2891, 45.8203, 56.5391, 73.7891, 96.9453", \
            "42.1875, 42.7812, 44.25, 48.7812, 59.4688, 76.6875, 99.8125", \
            "46.9922, 47.5859, 49.0547, 53.5859, 64.2422, 81.3672, 104.43", \
            "53.7891, 54.3828, 55.8516, 60.3828, 70.9141, 87.9766, 110.945", \
            "63.0859, 63.6797, 65.1484, 69.6484, 80.0547, 96.9609, 119.742", \
            "75.4688, 76.0938, 77.5312, 82, 92.0938, 108.719, 131.25" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.7734, 31.6797, 30.3984, 28.9922, 27.6484, 27.3672, 28.0547", \
            "33.9844, 32.8906, 31.6094, 30.2031, 28.8594, 28.5781, 29.2656", \
            "36.6797, 35.5859, 34.3047, 32.8984, 31.5234, 31.2734, 31.9922", \
            "42.2656, 41.2031, 39.8906, 38.4844, 37.0781, 36.8281, 37.5781", \
            "51.2109, 50.1172, 48.8359, 47.3359, 45.6797, 45.3359, 46.0547", \
            "63.7109, 62.6172, 61.2734, 59.6172, 57.6484, 57.0547, 57.6797", \
            "81.1328, 80.0078, 78.5703, 76.6953, 74.3828, 73.2891, 73.7266" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.15446, 1.20494, 1.30274, 1.51392, 2.08961, 3.83937, 7.12655", \
            "1.1775, 1.22723, 1.32332, 1.53148, 2.10701, 3.84622, 7.1309", \
            "1.26598, 1.31379, 1.40377, 1.60061, 2.15349, 3.87723, 7.14662", \
            "1.67586, 1.706, 1.77378, 1.93087, 2.41845, 4.02171, 7.22113", \
            "2.642, 2.65954, 2.70876, 2.81438, 3.16909, 4.51263, 7.51289", \
            "4.71785, 4.69001, 4.74738, 4.796, 5.03091, 5.92916, 8.44653", \
            "8.7603, 8.75814, 8.77038, 8.80372, 8.91594, 9.45811, 11.2228" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.40998, 1.42035, 1.40607, 1.6063, 2.07239, 3.39828, 6.34655", \
            "1.44234, 1.44749, 1.43204, 1.63604, 2.07151, 3.42082, 6.34984", \
            "1.50109, 1.49815, 1.49451, 1.70037, 2.12269, 3.45551, 6.35172", \
            "1.73919, 1.75438, 1.7442, 1.91814, 2.32233, 3.5941, 6.42006", \
            "2.75558, 2.69012, 2.66373, 2.79175, 3.06785, 4.10116, 6.71288", \
            "4.52148, 4.51331, 4.52132, 4.59268, 4.8046, 5.48229, 7.64689", \
            "8.06731, 8.06174, 8.07313, 8.0866, 8.22296, 8.59853, 10.097" \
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
            "-29.0625, -29.875, -32.1562, -37.625, -48.0625, -63.0625, -82.0938", \
            "-30.5859, -31.3984, -33.6797, -39.1484, -49.6172, -64.5859, -83.5859", \
            "-33.5547, -34.3672, -36.6484, -42.1172, -52.5234, -67.4922, -86.4297", \
            "-38.3594, -39.1406, -41.4531, -46.8594, -57.2031, -72.1406, -91.0156", \
            "-45.1172, -45.8984, -48.1797, -53.5859, -63.7734, -78.6484, -97.4297", \
            "-54.375, -55.1562, -57.4375, -62.7812, -72.75, -87.5312, -106.125", \
            "-66.6797, -67.4297, -69.6797, -74.8672, -84.5234, -99.1484, -117.492" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.4844, -21.1406, -20.7969, -20.1719, -19.6719, -19.2344, -18.7031", \
            "-22.6953, -22.3516, -21.9766, -21.3516, -20.8828, -20.4141, -19.9141", \
            "-25.3906, -25.0469, -24.6719, -24.0469, -23.5781, -23.1406, -22.6406", \
            "-30.9766, -30.6641, -30.2578, -29.6016, -29.1016, -28.7266, -28.2891", \
            "-39.6875, -39.2812, -38.8125, -38.0625, -37.4688, -37.1562, -36.8125", \
            "-51.7188, -51.25, -50.6875, -49.8125, -48.9062, -48.6562, -48.4375", \
            "-68.2031, -67.7031, -67.0469, -65.9844, -64.7969, -64.3594, -64.2344" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.36183, 1.36663, 1.38691, 1.51844, 2.18809, 3.87202, 7.26749", \
            "1.37197, 1.39557, 1.42199, 1.53772, 2.17318, 3.8791, 7.27335", \
            "1.46642, 1.48551, 1.49358, 1.61556, 2.21886, 3.91292, 7.29858", \
            "1.82092, 1.83397, 1.84648, 1.92198, 2.47374, 4.05454, 7.37757", \
            "2.74977, 2.7585, 2.7656, 2.82941, 3.23236, 4.57119, 7.62149", \
            "4.78237, 4.78291, 4.78489, 4.81972, 5.05964, 5.98158, 8.55567", \
            "8.79706, 8.78997, 8.76872, 8.82103, 8.94424, 9.4749, 11.2892" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.957048, 0.977212, 1.09094, 1.37147, 2.04519, 3.57208, 6.63686", \
            "0.984036, 1.00459, 1.15364, 1.39946, 2.10166, 3.58512, 6.6418", \
            "1.08473, 1.10076, 1.23692, 1.47449, 2.14119, 3.62959, 6.6514", \
            "1.3975, 1.41114, 1.51411, 1.74859, 2.2874, 3.70656, 6.70036", \
            "2.43274, 2.43534, 2.52575, 2.67884, 3.05505, 4.19863, 6.97641", \
            "4.38134, 4.38564, 4.42556, 4.54804, 4.77287, 5.5463, 7.80837", \
            "7.95252, 7.96268, 7.98186, 8.02803, 8.12329, 8.58181, 10.2199" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.413477;
      rise_capacitance : 0.4134;
      fall_capacitance : 0.413477;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "38.2031, 38.7969, 40.2656, 44.7969, 55.4844, 72.7031, 95.8594", \
            "39.7656, 40.3594, 41.8281, 46.3594, 57.0469, 74.2656, 97.4219", \
            "42.8125, 43.4062, 44.875, 49.4062, 60.0625, 77.2812, 100.406", \
            "47.9297, 48.5234, 49.9922, 54.5234, 65.1797, 82.3047, 105.367", \
            "55.3125, 55.9062, 57.375, 61.875, 72.4375, 89.5, 112.469", \
            "65.4688, 66.0625, 67.5312, 72.0312, 82.4375, 99.3438, 122.156", \
            "79.2188, 79.7812, 81.25, 85.7188, 95.875, 112.5, 135.094" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "33.2031, 32.1406, 30.8281, 29.4531, 28.1094, 27.7969, 28.5156", \
            "34.4141, 33.3516, 32.0391, 30.6328, 29.2891, 29.0078, 29.7266", \
            "36.7188, 35.625, 34.3438, 32.9375, 31.5625, 31.3125, 32.0312", \
            "41.2109, 40.1172, 38.8359, 37.4297, 36.0234, 35.7422, 36.4922", \
            "48.3984, 47.3359, 46.0859, 44.5859, 42.9922, 42.6484, 43.3984", \
            "59.0625, 57.9688, 56.6562, 55.0312, 53.125, 52.5938, 53.25", \
            "74.4141, 73.2891, 71.8828, 70.1016, 67.8516, 66.8516, 67.3203" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.16742, 1.21813, 1.31455, 1.52392, 2.09938, 3.84271, 7.12824", \
            "1.19227, 1.24232, 1.33704, 1.54315, 2.11801, 3.85138, 7.13163", \
            "1.28363, 1.33047, 1.41918, 1.61394, 2.1581, 3.8829, 7.14873", \
            "1.68335, 1.71346, 1.78087, 1.93734, 2.42272, 4.02369, 7.22257", \
            "2.66341, 2.68197, 2.72462, 2.82923, 3.18505, 4.52164, 7.50999", \
            "4.75183, 4.76873, 4.79514, 4.8381, 5.0561, 5.94932, 8.46459", \
            "8.77127, 8.77551, 8.78686, 8.83411, 8.94505, 9.4723, 11.2353" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.39371, 1.39599, 1.37613, 1.59017, 2.04599, 3.40619, 6.34432", \
            "1.43928, 1.42208, 1.4206, 1.64179, 2.06849, 3.40881, 6.35049", \
            "1.5201, 1.50049, 1.49605, 1.69426, 2.13392, 3.45833, 6.37086", \
            "1.82152, 1.82069, 1.80987, 1.98834, 2.36069, 3.59243, 6.43616", \
            "2.69181, 2.71953, 2.75693, 2.86912, 3.15717, 4.15759, 6.76843", \
            "4.67326, 4.69243, 4.6765, 4.72046, 4.93629, 5.6118, 7.71539", \
            "8.27206, 8.2692, 8.27456, 8.32371, 8.41746, 8.78579, 10.2719" \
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
            "-29.5703, -30.3516, -32.6328, -38.1016, -48.5391, -63.5078, -82.5078", \
            "-31.1328, -31.9141, -34.2266, -39.6641, -50.1016, -65.0703, -84.0391", \
            "-34.1797, -34.9609, -37.2734, -42.7109, -53.1172, -68.0547, -87.0234", \
            "-39.2969, -40.0781, -42.3906, -47.8281, -58.1406, -73.0469, -91.9531", \
            "-46.6406, -47.4219, -49.7031, -55.1094, -65.2969, -80.1719, -98.9531", \
            "-56.7578, -57.5391, -59.8203, -65.1641, -75.1641, -89.9453, -108.57", \
            "-70.4297, -71.1797, -73.4297, -78.6484, -88.3359, -102.961, -121.336" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-21.8359, -21.5234, -21.1484, -20.5234, -20.0547, -19.6172, -19.1172", \
            "-23.0469, -22.7031, -22.3594, -21.7031, -21.2344, -20.7969, -20.3281", \
            "-25.3125, -25, -24.625, -24, -23.5312, -23.125, -22.625", \
            "-29.8047, -29.4609, -29.0859, -28.4297, -27.9297, -27.5547, -27.1484", \
            "-36.875, -36.5, -36.0312, -35.3125, -34.75, -34.4062, -34.0625", \
            "-47.1484, -46.7109, -46.1797, -45.3359, -44.4922, -44.2109, -43.9609", \
            "-61.7578, -61.2891, -60.6641, -59.6328, -58.4766, -58.1016, -57.9141" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.37763, 1.38125, 1.3877, 1.53553, 2.21204, 3.86849, 7.27023", \
            "1.40117, 1.40387, 1.43827, 1.5548, 2.18303, 3.88356, 7.27676", \
            "1.49035, 1.50984, 1.51068, 1.62182, 2.22426, 3.91807, 7.29813", \
            "1.82644, 1.83482, 1.84004, 1.92503, 2.48747, 4.06994, 7.35025", \
            "2.75053, 2.78151, 2.78746, 2.84882, 3.24607, 4.5672, 7.65093", \
            "4.82591, 4.83065, 4.82787, 4.86708, 5.10223, 6.01589, 8.58647", \
            "8.80311, 8.80112, 8.8003, 8.82656, 8.9596, 9.4782, 11.2901" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.953749, 0.928702, 1.07876, 1.37428, 2.03386, 3.55868, 6.63324", \
            "0.95137, 0.987795, 1.09724, 1.38525, 2.05541, 3.57223, 6.63831", \
            "1.11454, 1.07966, 1.20243, 1.45578, 2.09363, 3.59824, 6.65305", \
            "1.48067, 1.51049, 1.609, 1.82465, 2.34769, 3.74687, 6.72361", \
            "2.52347, 2.52518, 2.59421, 2.75655, 3.10618, 4.26272, 7.0113", \
            "4.50981, 4.51538, 4.55283, 4.64409, 4.86542, 5.66743, 7.91237", \
            "8.17332, 8.16694, 8.17802, 8.22829, 8.33938, 8.78477, 10.3827" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0414, 14.9929, 18.3517, 24.4789, 36.322, 59.7962, 106.633", \
            "14.4774, 16.419, 19.7765, 25.9227, 37.7808, 61.2676, 108.109", \
            "17.3461, 19.272, 22.6307, 28.7887, 40.6721, 64.1764, 111.029", \
            "21.6385, 23.6677, 27.1686, 33.3934, 45.2992, 68.8247, 115.692", \
            "27.4804, 29.561, 33.0751, 39.4016, 51.5502, 75.1183, 121.991", \
            "35.1914, 37.4942, 41.1388, 47.4559, 59.4634, 83.2051, 130.258", \
            "44.7059, 47.4718, 51.574, 58.093, 70.046, 93.6344, 140.689" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.22473, 10.2621, 16.4425, 29.0029, 54.4595, 105.773, 208.7", \
            "7.23085, 10.3059, 16.463, 29.0115, 54.4704, 105.78, 208.707", \
            "7.35192, 10.3803, 16.5277, 29.0602, 54.4914, 105.793, 208.712", \
            "8.13755, 11.1314, 17.1338, 29.4672, 54.6999, 105.834, 208.716", \
            "9.15488, 11.9835, 17.8306, 30.1525, 55.2398, 106.257, 208.919", \
            "11.1683, 13.7726, 19.1782, 30.9175, 55.7881, 106.671, 209.306", \
            "14.4463, 17.1017, 22.0695, 32.9133, 56.8132, 107.155, 209.689" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.9312, 14.6331, 17.508, 22.6843, 32.645, 52.3835, 91.7783", \
            "14.3814, 16.0773, 18.9516, 24.1384, 34.1073, 53.8488, 93.2463", \
            "17.4578, 19.1398, 22.0139, 27.2179, 37.2054, 56.9601, 96.3647", \
            "22.6912, 24.4797, 27.4549, 32.7024, 42.7037, 62.4704, 101.884", \
            "30.0867, 32.045, 35.2109, 40.6436, 50.8014, 70.5724, 109.972", \
            "40.3437, 42.5838, 46.0568, 51.7178, 61.9182, 81.7969, 121.281", \
            "54.5305, 57.1746, 61.1735, 67.3127, 77.7232, 97.5598, 137.029" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.03129, 8.38606, 13.1845, 22.9678, 42.8523, 83.0486, 163.775", \
            "5.98792, 8.37342, 13.1934, 22.9508, 42.8503, 83.0517, 163.775", \
            "6.08415, 8.43971, 13.2239, 22.9723, 42.8476, 83.0489, 163.775", \
            "6.86298, 9.15842, 13.7697, 23.3142, 42.99, 83.0738, 163.774", \
            "8.26758, 10.4806, 14.9575, 24.2923, 43.6532, 83.437, 163.902", \
            "10.4016, 12.598, 16.8673, 25.7773, 44.7043, 84.0896, 164.284", \
            "13.5251, 15.8562, 20.0672, 28.4561, 46.5508, 85.1487, 164.879" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.298098, 0.339319, 0.410704, 0.572317, 0.909292, 1.5973, 2.98738", \
            "0.324242, 0.361176, 0.437524, 0.591019, 0.918398, 1.60224, 2.99001", \
            "0.428593, 0.458266, 0.510044, 0.648061, 0.962444, 1.63224, 3.0104", \
            "0.771297, 0.789098, 0.813171, 0.894922, 1.15007, 1.76078, 3.09496", \
            "1.40791, 1.41709, 1.4383, 1.49978, 1.67551, 2.13339, 3.33875", \
            "2.60862, 2.61773, 2.63024, 2.66055, 2.76357, 3.09463, 4.02084", \
            "4.89046, 4.91071, 4.92441, 4.93568, 4.98149, 5.16922, 5.80794" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.133111, 0.23936, 0.374024, 0.710236, 1.36337, 2.66935, 5.26792", \
            "0.0952444, 0.195829, 0.376858, 0.707832, 1.36767, 2.67048, 5.26668", \
            "0.132885, 0.218996, 0.368525, 0.711258, 1.36337, 2.66935, 5.26802", \
            "0.114061, 0.209923, 0.353136, 0.703473, 1.34911, 2.66249, 5.267", \
            "0.0540094, 0.139003, 0.332725, 0.683038, 1.36247, 2.67129, 5.25709", \
            "0.110701, 0.110621, 0.250865, 0.633833, 1.3499, 2.67645, 5.28041", \
            "0.222434, 0.213314, 0.216362, 0.512296, 1.2585, 2.65515, 5.2878" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.366307, 0.399884, 0.45178, 0.563179, 0.805357, 1.33509, 2.43717", \
            "0.399509, 0.431787, 0.485297, 0.587468, 0.822026, 1.34429, 2.44212", \
            "0.505382, 0.535145, 0.578068, 0.6707, 0.885639, 1.38716, 2.46865", \
            "0.900968, 0.908702, 0.919806, 0.97406, 1.14133, 1.57468, 2.59155", \
            "1.66325, 1.67083, 1.68653, 1.72535, 1.83171, 2.12415, 2.97864", \
            "3.03412, 3.04404, 3.06246, 3.09032, 3.15499, 3.35712, 3.95538", \
            "5.49945, 5.52157, 5.5487, 5.57811, 5.61649, 5.73126, 6.12735" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.0856483, 0.140035, 0.282004, 0.492689, 0.959099, 1.86954, 3.68096", \
            "0.0494018, 0.144672, 0.244099, 0.494264, 0.954801, 1.86907, 3.68084", \
            "0.0437991, 0.116325, 0.258606, 0.487584, 0.958269, 1.86905, 3.68088", \
            "0.0145702, 0.0762623, 0.210215, 0.473468, 0.942523, 1.86431, 3.68046", \
            "0.0481854, 0.0688928, 0.173085, 0.443168, 0.925191, 1.85329, 3.67205", \
            "0.158443, 0.142645, 0.181467, 0.392847, 0.890677, 1.84573, 3.67959", \
            "0.308679, 0.337514, 0.286386, 0.359311, 0.814645, 1.80205, 3.67433" \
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
            "0.231769, 0.248049, 0.266698, 0.278124, 0.284677, 0.288758, 0.289314", \
            "0.210136, 0.224799, 0.242436, 0.255951, 0.264369, 0.269083, 0.270759", \
            "0.187332, 0.199798, 0.216084, 0.231532, 0.242933, 0.249752, 0.252903", \
            "0.182029, 0.18962, 0.204519, 0.22039, 0.234318, 0.24392, 0.249248", \
            "0.208913, 0.215251, 0.226236, 0.240366, 0.255373, 0.267607, 0.275399", \
            "0.296728, 0.29947, 0.30641, 0.317884, 0.33226, 0.345992, 0.356329", \
            "0.507829, 0.506134, 0.508294, 0.515453, 0.527197, 0.540842, 0.552983" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "1.25759, 1.27529, 1.2907, 1.29948, 1.30434, 1.30535, 1.30595", \
            "1.23395, 1.25007, 1.26439, 1.2755, 1.28149, 1.28372, 1.284", \
            "1.21371, 1.22673, 1.24235, 1.25584, 1.26446, 1.26884, 1.27082", \
            "1.21076, 1.22224, 1.23679, 1.25171, 1.26357, 1.27071, 1.27448", \
            "1.24336, 1.25084, 1.26272, 1.2771, 1.2908, 1.30073, 1.30674", \
            "1.34031, 1.34355, 1.35174, 1.36423, 1.37816, 1.39016, 1.3984", \
            "1.56412, 1.56133, 1.56427, 1.57295, 1.58541, 1.59817, 1.60838" \
          );
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
  }
}
