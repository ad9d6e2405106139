// sable8t_mux2_1 model
`timescale 1ns / 1ps
`celldefine
module sable8t_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = S ? A1 : A0;
endmodule
`endcelldefine
