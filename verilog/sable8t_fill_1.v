// sable8t_fill_1 model
`timescale 1ns / 1ps
`celldefine
module sable8t_fill_1 ();
endmodule
`endcelldefine
