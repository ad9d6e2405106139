/* a cell cut off inside its output pin */
library (views_garbled) {
  time_unit : "1ns";
  cell (sable8t_inv_1) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.100, 0.101
