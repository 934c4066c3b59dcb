library (garbled) {
  cell (NXINV) {
    area : 7.2576;
  }
}
cell (NXBUF) {
}
