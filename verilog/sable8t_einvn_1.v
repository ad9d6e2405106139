// sable8t_einvn_1 model
`timescale 1ns / 1ps
`celldefine
module sable8t_einvn_1 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  notif0 (Z, A, TE_B);
endmodule
`endcelldefine
