// written by attune verilog from topology srpl_in and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);

    specify
        (A => Y) = (0.071066:0.1063:0.16741, 0.070325:0.1038:0.16141);
        (A => Y_N) = (0.066272:0.096266:0.14982, 0.069679:0.10377:0.17013);
    endspecify
endmodule
`endcelldefine
