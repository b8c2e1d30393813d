/* The direction of pin A has no colon. */
library (bad_attribute) {
  cell (andn2) {
    pin (A) {
      direction "input";
    }
  }
}
