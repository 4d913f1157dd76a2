// written by attune verilog from topology srpl_in and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);

    specify
        (A => Y) = (0.073625:0.1101:0.18067, 0.072808:0.10752:0.16803);
        (A => Y_N) = (0.06527:0.094685:0.14719, 0.06861:0.10193:0.17247);
    endspecify
endmodule
`endcelldefine
