/* one table entry is a word */
library (views_bad_number) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.1");
  }
  cell (sable8t_inv_1) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.100, 0.101, 0.102", "0.110, fast, 0.112", "0.120, 0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.200, 0.201, 0.202", "0.210, 0.211, 0.212", "0.220, 0.221, 0.222");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
}
