/* Pin A of andn2 is closed twice. */
library (extra_brace) {
  cell (andn2) {
    pin (A) {
      direction : "input";
    }
    }
  }
}
