/* Two isolation cells with 2 by 2 tables */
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
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.20", "0.21, 0.36");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
    }
  }
  cell (ISOHI_X1) {
    area : 10.08;
    pin (A) {
      direction : input;
    }
    pin (ISO_N) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.05, 0.20", "0.21, 0.36");
        }
      }
      timing () {
        related_pin : "ISO_N";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.4, 0.4", "0.4, 0.4");
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.5");
          index_2 ("0.005, 0.02");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
    }
  }
}
