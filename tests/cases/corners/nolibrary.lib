/* a header without its library group */
  time_unit : "1ns";
