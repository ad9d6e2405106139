// sable8t hook case: one inverter and a clock port
module inverter_case (clk, a, y);
  input clk;
  input a;
  output y;
  sable8t_inv_1 u1 (.A(a), .Y(y));
endmodule
