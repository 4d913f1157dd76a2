// written by attune build from topology inv
`timescale 1ns/1ps
`celldefine
module attune_inv_x1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;
endmodule
`endcelldefine
