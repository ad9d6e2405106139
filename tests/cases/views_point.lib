/* a delay table with one load only, so it has no load index 1 */
library (views_point) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_3x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.02");
  }
  cell (sable8t_inv_1) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x1) {
          values ("0.100", "0.110", "0.120");
        }
        cell_fall (TIMING_DELAY_3x1) {
          values ("0.200", "0.210", "0.220");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
}
