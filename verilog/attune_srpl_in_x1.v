// written by attune verilog from topology srpl_in and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);

    specify
        (A => Y) = (0.073775:0.11031:0.18114, 0.073064:0.10791:0.16863);
        (A => Y_N) = (0.066296:0.096196:0.14972, 0.069847:0.10387:0.17575);
    endspecify
endmodule
`endcelldefine
