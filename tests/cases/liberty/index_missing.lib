/* no index_2 */
library (shape) {
  cell (NXINV) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.1, 1.5");
          values ("0.1, 0.7", "0.3, 0.9");
        }
      }
    }
  }
}
