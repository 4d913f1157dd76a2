// written by attune build from topology srpl_in
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);
endmodule
`endcelldefine
