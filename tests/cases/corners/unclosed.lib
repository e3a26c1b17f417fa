library (demo_typ_1p00V_25C) {
  time_unit : "1ns";
  operating_conditions (demo_typ_1p00V_25C) {
    process : 1;
    voltage : 1.0;
