library (tinyff) {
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
  cell (sg13g2_dfrbp_1) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check3) {
          values ("0.1, 0.08, 0.05", "0.12, 0.09, 0.04", "0.3, 0.22, 0.15");
        }
        fall_constraint (check3) {
          values ("0.11, 0.07, 0.06", "0.13, 0.1, 0.05", "0.31, 0.23, 0.16");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check3) {
          values ("-0.01, -0.02, 0", "-0.03, -0.05, -0.04", "-0.08, -0.11, -0.07");
        }
        fall_constraint (check3) {
          values ("-0.02, -0.03, -0.01", "-0.04, -0.06, -0.05", "-0.09, -0.12, -0.08");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (check3) {
          values ("0.2, 0.18, 0.1", "0.25, 0.2, 0.12", "0.4, 0.33, 0.21");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (check3) {
          values ("-0.05, -0.04, -0.02", "-0.07, -0.03, 0.01", "-0.11, -0.06, 0.06");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
