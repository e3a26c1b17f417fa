library (demo_typ_1p00V_25C) {
  time_unit : "1ns";
  nom_voltage = 1.0;
  nom_temperature : 25;
}
