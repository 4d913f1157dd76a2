// written by attune verilog from topology srpl_in and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_in_x1 (Y, Y_N, A);
    output Y, Y_N;
    input A;

    assign Y = A;
    assign Y_N = ~(A);

    specify
        (A => Y) = (0.089768:0.12655:0.184974, 0.091426:0.128413:0.188448);
        (A => Y_N) = (0.090759:0.120195:0.171851, 0.091047:0.119757:0.173872);
    endspecify
endmodule
`endcelldefine
