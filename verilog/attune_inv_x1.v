// written by attune verilog from topology inv and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_inv_x1 (Y, A);
    output Y;
    input A;

    assign Y = ~A;

    specify
        (A => Y) = (0.040751:0.059698:0.084993, 0.039767:0.056998:0.082668);
    endspecify
endmodule
`endcelldefine
