// written by attune verilog from topology inv and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_inv_x1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.055718:0.077738:0.11241, 0.052348:0.070154:0.10466);
    endspecify
endmodule
`endcelldefine
