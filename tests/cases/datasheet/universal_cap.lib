/*
 * universal_cap.lib  Made-up pins of idulc_universal_1 for the datasheet
 * Each pin carries its related supply, and YH its capacitance with its
 * driver off.
 */
library (test) {
  capacitive_load_unit (1, pf) ;
  cell (idulc_universal_1) {
    pin (AL) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      capacitance : 0.00412 ;
    }
    pin (AH) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      capacitance : 0.00538 ;
    }
    pin (S0) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      capacitance : 0.00291 ;
    }
    pin (S1) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      capacitance : 0.00307 ;
    }
    pin (YH) {
      direction : output ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      function : "AL" ;
      three_state : "!(S1 & !S0)" ;
      capacitance : 0.00664 ;
    }
    pin (YL) {
      direction : output ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      function : "(AH & S0 & !S1)" ;
    }
  }
}
