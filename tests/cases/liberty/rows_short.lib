/* three slews and two rows */
library (shape) {
  cell (NXINV) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.001, 0.06");
          values ("0.1, 0.7", "0.3, 0.9");
        }
      }
    }
  }
}
