library (garbled) {
  cell (NXINV) {
    area : 7.2576
  }
}
