library (tinycells) {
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
  cell (sg13g2_dfrbp_1) {
    area : 1;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (sg13g2_lgcp_1) {
    area : 1;
    pin (GATE) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 1;
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
