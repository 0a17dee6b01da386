library ("hush__tt_025C_3v30") {
  cell ("hush__inv_1") {
    pin ("Y") {
      timing () {
        related_pin : "A";
        cell_rise ("hush_delay") {
          values ("0.1, 0.2", \
                  "0.3, O.4");
        }
      }
    }
  }
}
