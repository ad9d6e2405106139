/* sable8t cells on a 3 x 3 grid; every table entry differs from its neighbours */
/* run: views_small case */
library (views_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.1");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.1");
  }
  cell (sable8t_inv_1) {
    area : 4.8384;
    cell_leakage_power : 70.5;
    leakage_power () {
      value : 90.5;
      when : "A&!Y";
    }
    leakage_power () {
      value : 50.5;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.100, 0.101, 0.102", "0.110, 0.111, 0.112", "0.120, 0.121, 0.122");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.300, 0.301, 0.302", "0.310, 0.311, 0.312", "0.320, 0.321, 0.322");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.200, 0.201, 0.202", "0.210, 0.211, 0.212", "0.220, 0.221, 0.222");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.400, 0.401, 0.402", "0.410, 0.411, 0.412", "0.420, 0.421, 0.422");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ("0.0010, 0.0011, 0.0012", "0.0013, 0.0014, 0.0015", "0.0016, 0.0017, 0.0018");
        }
        fall_power (POWER_3x3) {
          values ("0.0020, 0.0021, 0.0022", "0.0023, 0.0024, 0.0025", "0.0026, 0.0027, 0.0028");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0032;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0031;
    }
  }
  cell (sable8t_mux2_1) {
    area : 14.5152;
    cell_leakage_power : 210.0;
    leakage_power () {
      value : 200.0;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 220.0;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : "output";
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.500, 0.501, 0.502", "0.510, 0.511, 0.512", "0.520, 0.521, 0.522");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.050, 0.051, 0.052", "0.055, 0.056, 0.057", "0.060, 0.061, 0.062");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.600, 0.601, 0.602", "0.610, 0.611, 0.612", "0.620, 0.621, 0.622");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.070, 0.071, 0.072", "0.075, 0.076, 0.077", "0.080, 0.081, 0.082");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.700, 0.701, 0.702", "0.710, 0.711, 0.712", "0.720, 0.721, 0.722");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.800, 0.801, 0.802", "0.810, 0.811, 0.812", "0.820, 0.821, 0.822");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.900, 0.901, 0.902", "0.910, 0.950, 0.912", "0.920, 0.921, 0.922");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.300, 0.301, 0.302", "0.310, 0.400, 0.312", "0.320, 0.321, 1.600");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.800, 0.801, 0.802", "0.810, 0.900, 0.812", "0.820, 0.821, 1.500");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.330, 0.331, 0.332", "0.340, 0.450, 0.342", "0.350, 0.351, 0.352");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_3x3) {
          values ("0.0030, 0.0031, 0.0032", "0.0033, 0.0034, 0.0035", "0.0036, 0.0037, 0.0038");
        }
        fall_power (POWER_3x3) {
          values ("0.0040, 0.0041, 0.0042", "0.0043, 0.0044, 0.0045", "0.0046, 0.0047, 0.0048");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_3x3) {
          values ("0.0050, 0.0051, 0.0052", "0.0053, 0.0054, 0.0055", "0.0056, 0.0057, 0.0058");
        }
        fall_power (POWER_3x3) {
          values ("0.0060, 0.0061, 0.0062", "0.0063, 0.0064, 0.0065", "0.0066, 0.0067, 0.0068");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0027;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0026;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0045;
      rise_capacitance : 0.0046;
      fall_capacitance : 0.0044;
    }
  }
  cell (sable8t_einvn_1) {
    area : 8.064;
    cell_leakage_power : 120.0;
    leakage_power () {
      value : 110.0;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 130.0;
      when : "A&!TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.300, 0.301, 0.302", "0.310, 0.311, 0.312", "0.320, 0.321, 0.322");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.150, 0.151, 0.152", "0.155, 0.156, 0.157", "0.160, 0.161, 0.162");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.400, 0.401, 0.402", "0.410, 0.411, 0.412", "0.420, 0.421, 0.422");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.170, 0.171, 0.172", "0.175, 0.176, 0.177", "0.180, 0.181, 0.182");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.100, 1.101, 1.102", "1.110, 1.111, 1.112", "1.120, 1.121, 1.122");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.190, 0.191, 0.192", "0.195, 0.196, 0.197", "0.200, 0.201, 0.202");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.200, 1.201, 1.202", "1.210, 1.211, 1.212", "1.220, 1.221, 1.222");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.210, 0.211, 0.212", "0.215, 0.216, 0.217", "0.220, 0.221, 0.222");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.300, 1.301, 1.302", "1.310, 1.311, 1.312", "1.320, 1.321, 1.322");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.400, 1.401, 1.402", "1.410, 1.411, 1.412", "1.420, 1.421, 1.422");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ("0.0070, 0.0071, 0.0072", "0.0073, 0.0074, 0.0075", "0.0076, 0.0077, 0.0078");
        }
        fall_power (POWER_3x3) {
          values ("0.0080, 0.0081, 0.0082", "0.0083, 0.0084, 0.0085", "0.0086, 0.0087, 0.0088");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0036;
      rise_capacitance : 0.0037;
      fall_capacitance : 0.0035;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0040;
    }
  }
  cell (sable8t_tiehi) {
    area : 3.2256;
    cell_leakage_power : 40.0;
    leakage_power () {
      value : 40.0;
      when : "L_HI";
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sable8t_tielo) {
    area : 3.2256;
    cell_leakage_power : 45.0;
    leakage_power () {
      value : 45.0;
      when : "!L_LO";
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (sable8t_tap) {
    area : 3.2256;
    cell_leakage_power : 0.5;
    leakage_power () {
      value : 0.5;
    }
  }
  cell (sable8t_fill_1) {
    area : 1.6128;
    cell_leakage_power : 0.25;
    leakage_power () {
      value : 0.25;
    }
  }
}
