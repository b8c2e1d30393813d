library (garbled) {
  time_unit : "1ns";
  cell (latch_a) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling
        rise_constraint (constraint_3x3) {
          values ("0.31, 0.41, 0.51");
        }
      }
    }
  }
}
