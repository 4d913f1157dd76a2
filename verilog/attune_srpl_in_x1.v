// written by attune verilog from topology srpl_in and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);

    specify
        (A => Y) = (0.074726:0.11194:0.17737, 0.073936:0.10928:0.1705);
        (A => Y_N) = (0.070616:0.10287:0.16092, 0.074191:0.11092:0.18292);
    endspecify
endmodule
`endcelldefine
