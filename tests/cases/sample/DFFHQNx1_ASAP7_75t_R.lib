library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit 0579d18 on 2026-12-21 04:35 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit 0579d18 on 2026-12-21 04:35 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 167.971;
    leakage_power () {
      when : "!CLK & !D & !QN";
      value : 190.148;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !D & QN";
      value : 163.183;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & !QN";
      value : 176.018;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & D & QN";
      value : 188.474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & !QN";
      value : 171.27;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !D & QN";
      value : 146.992;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & !QN";
      value : 146.132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D & QN";
      value : 161.551;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.469354;
      rise_capacitance : 0.469331;
      fall_capacitance : 0.469354;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("40");
          values ("46.3828");
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("40");
          values ("36.375");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.544881;
      rise_capacitance : 0.544724;
      fall_capacitance : 0.544881;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("40");
          index_2 ("40");
          values ( \
            "9.33594" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("40");
          values ( \
            "1.80847" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template_7x7) {
          index_1 ("40");
          index_2 ("40");
          values ( \
            "15.0781" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("40");
          values ( \
            "2.1025" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 5.76;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "86.0181" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "62.2155" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "85.667" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "55.2371" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "2.76092" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "2.00242" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "3.42076" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.48008" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "0.996971" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "0.952599" \
          );
        }
      }
    }
  }
}
