/*
 * idulc_typ_1p20V_3p30V_25C.lib  Made-up typical Liberty of idulc_universal_1
 * In the form of idulc.liberty, with a three-state YH and state-dependent arcs.
 *   cell idulc_universal_1: made up, from build/extracted/idulc_universal_1.spice (sha256 5d0c7e21a94b3f68)
 */
library (idulc_typ_1p20V_3p30V_25C) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  voltage_map (VDDL, 1.2) ;
  voltage_map (VDDH, 3.3) ;
  voltage_map (VSS, 0) ;
  voltage_map (VBB, 0) ;
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15, 0.4") ;
    index_2 ("0.01, 0.045, 0.09") ;
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15, 0.4") ;
    index_2 ("0.01, 0.045, 0.09") ;
  }
  cell (idulc_universal_1) {
    area : 907.2 ;
    cell_leakage_power : 412.538 ;
    pg_pin (VDDL) {
      voltage_name : VDDL ;
      pg_type : primary_power ;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pg_pin (VBB) {
      voltage_name : VBB ;
      pg_type : pwell ;
    }
    leakage_power () {
      when : "!AL & !AH & !S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 150 ;
    }
    leakage_power () {
      when : "!AL & !AH & !S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 211.1 ;
    }
    leakage_power () {
      when : "AL & !AH & !S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 157.3 ;
    }
    leakage_power () {
      when : "AL & !AH & !S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 218.67 ;
    }
    leakage_power () {
      when : "!AL & AH & !S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 164.6 ;
    }
    leakage_power () {
      when : "!AL & AH & !S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 226.24 ;
    }
    leakage_power () {
      when : "AL & AH & !S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 171.9 ;
    }
    leakage_power () {
      when : "AL & AH & !S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 233.81 ;
    }
    leakage_power () {
      when : "!AL & !AH & S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 179.2 ;
    }
    leakage_power () {
      when : "!AL & !AH & S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 241.38 ;
    }
    leakage_power () {
      when : "AL & !AH & S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 186.5 ;
    }
    leakage_power () {
      when : "AL & !AH & S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 248.95 ;
    }
    leakage_power () {
      when : "!AL & AH & S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 193.8 ;
    }
    leakage_power () {
      when : "!AL & AH & S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 256.52 ;
    }
    leakage_power () {
      when : "AL & AH & S0 & !S1" ;
      related_pg_pin : VDDL ;
      value : 201.1 ;
    }
    leakage_power () {
      when : "AL & AH & S0 & !S1" ;
      related_pg_pin : VDDH ;
      value : 264.09 ;
    }
    leakage_power () {
      when : "!AL & !AH & !S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 208.4 ;
    }
    leakage_power () {
      when : "!AL & !AH & !S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 271.66 ;
    }
    leakage_power () {
      when : "AL & !AH & !S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 215.7 ;
    }
    leakage_power () {
      when : "AL & !AH & !S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 279.23 ;
    }
    leakage_power () {
      when : "!AL & AH & !S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 223 ;
    }
    leakage_power () {
      when : "!AL & AH & !S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 286.8 ;
    }
    leakage_power () {
      when : "AL & AH & !S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 230.3 ;
    }
    leakage_power () {
      when : "AL & AH & !S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 294.37 ;
    }
    leakage_power () {
      when : "!AL & !AH & S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 237.6 ;
    }
    leakage_power () {
      when : "!AL & !AH & S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 301.94 ;
    }
    leakage_power () {
      when : "AL & !AH & S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 244.9 ;
    }
    leakage_power () {
      when : "AL & !AH & S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 309.51 ;
    }
    leakage_power () {
      when : "!AL & AH & S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 252.2 ;
    }
    leakage_power () {
      when : "!AL & AH & S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 317.08 ;
    }
    leakage_power () {
      when : "AL & AH & S0 & S1" ;
      related_pg_pin : VDDL ;
      value : 259.5 ;
    }
    leakage_power () {
      when : "AL & AH & S0 & S1" ;
      related_pg_pin : VDDH ;
      value : 324.65 ;
    }
    pin (AL) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      input_signal_level : VDDL ;
      capacitance : 0.00412 ;
      rise_capacitance : 0.00413 ;
      fall_capacitance : 0.00411 ;
    }
    pin (AH) {
      direction : input ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      input_signal_level : VDDH ;
      capacitance : 0.00538 ;
      rise_capacitance : 0.00539 ;
      fall_capacitance : 0.00537 ;
    }
    pin (S0) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      input_signal_level : VDDL ;
      capacitance : 0.00291 ;
      rise_capacitance : 0.00292 ;
      fall_capacitance : 0.0029 ;
    }
    pin (S1) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      input_signal_level : VDDL ;
      capacitance : 0.00307 ;
      rise_capacitance : 0.00308 ;
      fall_capacitance : 0.00306 ;
    }
    pin (YH) {
      direction : output ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      function : "AL" ;
      three_state : "!(S1 & !S0)" ;
      capacitance : 0.00664 ;
      rise_capacitance : 0.00671 ;
      fall_capacitance : 0.00657 ;
      max_capacitance : 1 ;
      power_down_function : "!VDDH + !VDDL + VSS" ;
      timing () {
        related_pin : "AL" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "!S0 & S1" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.268, 0.379, 0.49", \
            "0.301, 0.412, 0.523", \
            "0.334, 0.445, 0.556" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.324, 0.435, 0.546", \
            "0.357, 0.468, 0.579", \
            "0.39, 0.501, 0.612" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S1" ;
        timing_sense : positive_unate ;
        timing_type : three_state_enable ;
        when : "!S0" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.489, 0.6, 0.711", \
            "0.522, 0.633, 0.744", \
            "0.555, 0.666, 0.777" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.443, 0.554, 0.665", \
            "0.476, 0.587, 0.698", \
            "0.509, 0.62, 0.731" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S1" ;
        timing_sense : negative_unate ;
        timing_type : three_state_disable ;
        when : "!S0" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.097, 0.208, 0.319", \
            "0.13, 0.241, 0.352", \
            "0.163, 0.274, 0.385" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.151, 0.262, 0.373", \
            "0.184, 0.295, 0.406", \
            "0.217, 0.328, 0.439" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S0" ;
        timing_sense : negative_unate ;
        timing_type : three_state_enable ;
        when : "S1" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.508, 0.619, 0.73", \
            "0.541, 0.652, 0.763", \
            "0.574, 0.685, 0.796" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.46, 0.571, 0.682", \
            "0.493, 0.604, 0.715", \
            "0.526, 0.637, 0.748" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S0" ;
        timing_sense : positive_unate ;
        timing_type : three_state_disable ;
        when : "S1" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.118, 0.229, 0.34", \
            "0.151, 0.262, 0.373", \
            "0.184, 0.295, 0.406" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.174, 0.285, 0.396", \
            "0.207, 0.318, 0.429", \
            "0.24, 0.351, 0.462" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "AL" ;
        when : "!S0 & S1" ;
        related_pg_pin : VDDH ;
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.041, 0.152, 0.263", \
            "0.074, 0.185, 0.296", \
            "0.107, 0.218, 0.329" \
          ) ;
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.063, 0.174, 0.285", \
            "0.096, 0.207, 0.318", \
            "0.129, 0.24, 0.351" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "AL" ;
        when : "!S0 & S1" ;
        related_pg_pin : VDDL ;
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.1339, -0.0229, 0.0881", \
            "-0.1009, 0.0101, 0.1211", \
            "-0.0679, 0.0431, 0.1541" \
          ) ;
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.1317, -0.0207, 0.0903", \
            "-0.0987, 0.0123, 0.1233", \
            "-0.0657, 0.0453, 0.1563" \
          ) ;
        }
      }
    }
    pin (YL) {
      direction : output ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      function : "(AH & S0 & !S1)" ;
      max_capacitance : 1 ;
      power_down_function : "!VDDL + !VDDH + VSS" ;
      timing () {
        related_pin : "AH" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "S0 & !S1" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.027, 0.138, 0.249", \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.069, 0.18, 0.291", \
            "0.102, 0.213, 0.324", \
            "0.135, 0.246, 0.357" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S0" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "AH & !S1" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.05, 0.061, 0.172", \
            "-0.017, 0.094, 0.205", \
            "0.016, 0.127, 0.238" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.018, 0.093, 0.204", \
            "0.015, 0.126, 0.237", \
            "0.048, 0.159, 0.27" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      timing () {
        related_pin : "S1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "AH & S0" ;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.037, 0.074, 0.185", \
            "-0.004, 0.107, 0.218", \
            "0.029, 0.14, 0.251" \
          ) ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.06, 0.171, 0.282", \
            "0.093, 0.204, 0.315", \
            "0.126, 0.237, 0.348" \
          ) ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.005, 0.106, 0.217", \
            "0.028, 0.139, 0.25", \
            "0.061, 0.172, 0.283" \
          ) ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "0.01, 0.121, 0.232", \
            "0.043, 0.154, 0.265", \
            "0.076, 0.187, 0.298" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "AH" ;
        when : "S0 & !S1" ;
        related_pg_pin : VDDL ;
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.1279, -0.0169, 0.0941", \
            "-0.0949, 0.0161, 0.1271", \
            "-0.0619, 0.0491, 0.1601" \
          ) ;
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.15, 0.4") ;
          index_2 ("0.01, 0.045, 0.09") ;
          values ( \
            "-0.1256, -0.0146, 0.0964", \
            "-0.0926, 0.0184, 0.1294", \
            "-0.0596, 0.0514, 0.1624" \
          ) ;
        }
      }
    }
  }
}
