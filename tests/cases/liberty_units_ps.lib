library ("hush__tt_025C_3v30") {
  time_unit : "1ps";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
}
