library (tinyscan) {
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
  lu_table_template (check3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.02, 0.2, 2");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SCE)|(SCD&SCE)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "RESET_B";
        timing_type : non_seq_setup_rising;
        rise_constraint (check3) {
          values ("0.09, 0.085, 0.06", "0.11, 0.095, 0.07", "0.26, 0.2, 0.14");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : non_seq_hold_rising;
        rise_constraint (check3) {
          values ("-0.04, -0.05, -0.03", "-0.06, -0.08, -0.07", "-0.12, -0.15, -0.1");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
