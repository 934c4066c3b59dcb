/* A library of the typical corner whose cell stands on one line, which the characteriser does not write. */
library (nuxio_typ) {
  delay_model : table_lookup;
  cell (NXODD) { area : 1.0; }
}
