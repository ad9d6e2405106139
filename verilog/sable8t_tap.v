// sable8t_tap model
`timescale 1ns / 1ps
`celldefine
module sable8t_tap ();
endmodule
`endcelldefine
