library ("hush__tt_025C_3v30") {
  time_unit : "1ns";
  leakage_power_unit : "1fW";
  capacitive_load_unit (1, "pf");
}
