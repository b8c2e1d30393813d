/* The area of andn2 has no semicolon. */
library (missing_semicolon) {
  cell (andn2) {
    area : 7.2576
    pin (A) {
      direction : "input";
    }
  }
}
