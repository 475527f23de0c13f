library (test) {
  capacitive_load_unit (1,pf);
  cell (idulc_levelup_1) {
    pin (Y) {
      direction : output;
    }
  }
}
