/* kit cells on the grid of views_small.lib, except sg13g2_einvn_2, whose tables keep their own loads */
library (compare_kit) {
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
  cell (sg13g2_einvn_2) {
    area : 16.3296;
    cell_leakage_power : 240.0;
    pin (Z) {
      direction : "output";
      function : "!(A)";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.005, 0.05, 0.2");
          values ("0.10, 0.40, 1.30", "0.20, 0.50, 1.40", "0.30, 0.60, 1.50");
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.005, 0.05, 0.2");
          values ("0.05, 0.35, 1.25", "0.15, 0.45, 1.35", "0.25, 0.55, 1.45");
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.008, 0.05, 0.2");
          values ("0.16, 0.30, 0.90", "0.26, 0.40, 1.00", "0.36, 0.50, 1.10");
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.008, 0.05, 0.2");
          values ("0.11, 0.25, 0.85", "0.21, 0.35, 0.95", "0.31, 0.45, 1.05");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable_rise;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.005, 0.05, 0.2");
          values ("0.70, 0.71, 0.72", "0.73, 0.74, 0.75", "0.76, 0.77, 0.78");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.005, 0.05, 0.2");
          values ("0.0050, 0.0080, 0.0170", "0.0060, 0.0090, 0.0180", "0.0070, 0.0100, 0.0190");
        }
        fall_power (POWER_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.008, 0.05, 0.2");
          values ("0.0040, 0.0082, 0.0250", "0.0050, 0.0092, 0.0260", "0.0060, 0.0102, 0.0270");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0040;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0039;
    }
    pin (TE_B) {
      direction : "input";
      capacitance : 0.0048;
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_leakage_power : 0;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 63.0;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.010, 0.020, 0.030", "0.080, 0.090, 0.095", "0.150, 0.160, 0.170");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.300, 0.310, 0.320", "0.380, 0.400, 0.420", "0.500, 0.510, 0.520");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.030, 0.040, 0.050", "0.100, 0.110, 0.120", "0.170, 0.180, 0.190");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.400, 0.410, 0.420", "0.480, 0.500, 0.520", "0.600, 0.610, 0.620");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ("0.0015, 0.0016, 0.0017", "0.0018, 0.0019, 0.0020", "0.0021, 0.0022, 0.0023");
        }
        fall_power (POWER_3x3) {
          values ("0.0017, 0.0018, 0.0019", "0.0020, 0.0021, 0.0022", "0.0023, 0.0024, 0.0025");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0028;
    }
  }
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 246.0;
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.150, 0.160, 0.170", "0.180, 0.190, 0.200", "0.210, 0.220, 0.230");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.060, 0.070, 0.080", "0.090, 0.100, 0.110", "0.120, 0.130, 0.140");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.170, 0.180, 0.190", "0.200, 0.210, 0.220", "0.230, 0.240, 0.250");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.040, 0.050, 0.060", "0.070, 0.080, 0.090", "0.100, 0.110, 0.120");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.250, 0.260, 0.270", "0.280, 0.290, 0.300", "0.310, 0.320, 0.330");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.270, 0.280, 0.290", "0.300, 0.310, 0.320", "0.330, 0.340, 0.350");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_3x3) {
          values ("0.0080, 0.0081, 0.0082", "0.0083, 0.0084, 0.0085", "0.0086, 0.0087, 0.0088");
        }
        fall_power (POWER_3x3) {
          values ("0.0090, 0.0091, 0.0092", "0.0093, 0.0094, 0.0095", "0.0096, 0.0097, 0.0098");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0050;
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 58.0;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    area : 7.2576;
    cell_leakage_power : 30.0;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
