library (test) {
  capacitive_load_unit (1,pf);
  cell (idulc_levelup_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0271;
    }
    pin (Y) {
      direction : output;
    }
  }
}
