/* A library of the typical corner in the earlier form, whose 3 x 2 table names the one 2 x 2 template. */
library (nuxio_typ) {
  delay_model : table_lookup;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.01");
  }
  cell (NXOLD) {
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
          index_2 ("0.001, 0.01");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4", \
            "0.8, 0.9" \
          );
        }
      }
    }
  }
}
