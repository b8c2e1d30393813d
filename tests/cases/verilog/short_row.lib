/* The third row of the cell_rise table is one value short. */
library (short_row) {
  cell (andn2) {
    pin (Y) {
      direction : "output";
      function : "A & !B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.06, 0.2, 0.6, 2");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0913, 0.0998, 0.1288, 0.2111, 0.4984", \
            "0.1044, 0.1129, 0.1419, 0.2242, 0.5115", \
            "0.1485, 0.157, 0.186, 0.2683", \
            "0.2732, 0.2817, 0.3107, 0.393, 0.6803", \
            "0.7079, 0.7164, 0.7454, 0.8277, 1.115" \
          );
        }
      }
    }
  }
}
