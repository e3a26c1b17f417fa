library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 1.5;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (grid3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (tiny) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (grid3) {
          values ("0.02, 0.05, 0.17", "0.03, 0.07, 0.2", "0.06, 0.11, 0.26");
        }
        fall_transition (grid3) {
          values ("0.01, 0.04, 0.16", "0.02, 0.05, 0.18", "0.05, 0.09, 0.23");
        }
        cell_rise (grid3) {
          values ("0.025, 0.06, 0.19", "0.035, 0.08, 0.22", "0.07, 0.12, 0.29");
        }
        rise_transition (grid3) {
          values ("0.015, 0.05, 0.2", "0.025, 0.06, 0.21", "0.06, 0.1, 0.27");
        }
      }
    }
  }
}
