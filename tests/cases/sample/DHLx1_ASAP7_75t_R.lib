library (vestat_asap7_RVT_TT) {
  /* written by vestat char at commit 1e6d66f on 2026-12-21 10:43 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC */
  comment : "written by vestat char at commit 1e6d66f on 2026-12-21 10:43 UTC; threshold sigma 25 mV for one fin, divided by sqrt(nfin); internal power rewritten by vestat power at commit 44f74fd on 2026-12-22 17:57 UTC";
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
          index_1 ("40");
          values ("37.0312");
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
          index_1 ("40");
          index_2 ("40");
          values ( \
            "-0.351562" \
          );
        }
        ocv_sigma_rise_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("40");
          values ( \
            "1.74112" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (constraint_template_7x7) {
          index_1 ("40");
          index_2 ("40");
          values ( \
            "-12.6953" \
          );
        }
        ocv_sigma_fall_constraint (constraint_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("40");
          values ( \
            "1.72658" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
            "69.6483" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "56.0892" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "64.9623" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "45.4051" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "2.07222" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.94601" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "2.05662" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.35014" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "51.9082" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "56.1152" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "53.8749" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "45.4178" \
          );
        }
        ocv_sigma_cell_rise (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.79713" \
          );
        }
        ocv_sigma_rise_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.9404" \
          );
        }
        ocv_sigma_cell_fall (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.80414" \
          );
        }
        ocv_sigma_fall_transition (delay_template_7x7) {
          sigma_type : early_and_late;
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "1.34925" \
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
            "0.85296" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "0.928209" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "0.49757" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("40");
          index_2 ("5.76");
          values ( \
            "0.702134" \
          );
        }
      }
    }
  }
}
