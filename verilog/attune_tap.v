// written by attune build from topology tap
`timescale 1ns/1ps
`celldefine
module attune_tap ();
endmodule
`endcelldefine
