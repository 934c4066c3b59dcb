/* A library of the typical corner that ends inside a cell. */
library (nuxio_typ) {
  delay_model : table_lookup;
  cell (NXODD) {
    area : 1.0;
