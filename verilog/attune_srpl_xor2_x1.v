// written by attune build from topology srpl_xor2
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);
endmodule
`endcelldefine
