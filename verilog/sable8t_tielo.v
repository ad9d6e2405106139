// sable8t_tielo model
`timescale 1ns / 1ps
`celldefine
module sable8t_tielo (L_LO);
  output L_LO;

  buf (L_LO, 1'b0);
endmodule
`endcelldefine
