/* ISOLO_X1 whose output has no timing arc */
library (iso) {
  cell (ISOLO_X1) {
    area : 10.08;
    pin (A) {
      direction : input;
    }
    pin (ISO) {
      direction : input;
    }
    pin (Y) {
      direction : output;

    }
  }
}
