library (test) {
  cell (idulc_levelup_1) {
    pin (A) {
      capacitance : 0.0271;
    }
  }
}
