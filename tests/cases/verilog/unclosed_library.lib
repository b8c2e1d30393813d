/* The library group is never closed. */
library (unclosed_library) {
  cell (andn2) {
    pin (A) {
      direction : "input";
    }
  }
