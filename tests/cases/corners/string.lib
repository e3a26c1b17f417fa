library (demo_typ_1p00V_25C) {
  time_unit : "1ns";
  comment : "this string is never closed;
  nom_voltage : 1.0;
}
