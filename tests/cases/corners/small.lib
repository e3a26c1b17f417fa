/* Made-up values for the reader tests,
   not taken from any kit. */
library (demo_typ_1p00V_25C) {
  delay_model : table_lookup ;
  comment : "two words, and a comma";
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.0;
  default_max_transition : \
      1.25;
  operating_conditions (demo_typ_1p00V_25C) {
    process : 1;
    voltage : 1.0;
    temperature : 25;  /* C */
  }
  wire_load ("small") {
    fanout_length (1, 2.5);
    fanout_length (2, 5.0);
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01, \
              0.1");
  }
  cell (demo_inv) {
    the reader stops before this line ((
