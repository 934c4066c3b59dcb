library (garbled) {
  cell (NXINV) {
    pin (Y) {
      function : "!A;
    }
  }
}
