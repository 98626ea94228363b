library (bench_case) {
  comment : "a one-cell library for the energy bench's tests";
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  power_lut_template (power_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  cell (TINY) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (power_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "6, 8, 16" \
          );
        }
        fall_power (power_template_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ( \
            "0.5, 0.6, 0.7", \
            "0.8, 0.9, 1.0", \
            "1.1, 1.2, 1.3" \
          );
        }
      }
    }
  }
}
