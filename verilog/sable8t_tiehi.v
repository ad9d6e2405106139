// sable8t_tiehi model
`timescale 1ns / 1ps
`celldefine
module sable8t_tiehi (L_HI);
  output L_HI;

  buf (L_HI, 1'b1);
endmodule
`endcelldefine
