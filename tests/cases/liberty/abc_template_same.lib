/* The same library with a 3 x 3 template, which ABC reads. */
library (abc_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.5");
    index_2 ("0.001, 0.01, 0.06");
  }
  cell (NXINV) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.10, 0.20, 0.70", \
            "0.30, 0.40, 0.90", \
            "0.80, 0.95, 1.50" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.10, 0.20, 0.70", \
            "0.30, 0.40, 0.90", \
            "0.80, 0.95, 1.50" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.10, 0.20, 0.70", \
            "0.30, 0.40, 0.90", \
            "0.80, 0.95, 1.50" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.001, 0.01, 0.06");
          values ( \
            "0.10, 0.20, 0.70", \
            "0.30, 0.40, 0.90", \
            "0.80, 0.95, 1.50" \
          );
        }
      }
    }
  }
}
