/* Pin A of andn2 lacks its closing brace. */
library (missing_brace) {
  cell (andn2) {
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
    pin (B) {
      direction : "input";
      capacitance : 0.00231;
    }
  }
}
