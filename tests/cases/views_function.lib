/* a function that names a pin the cell does not have */
library (views_function) {
  time_unit : "1ns";
  cell (sable8t_inv_1) {
    area : 4.8384;
    pin (Y) {
      direction : "output";
      function : "!(A & Q)";
    }
    pin (A) {
      direction : "input";
    }
  }
}
