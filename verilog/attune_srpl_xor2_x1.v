// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);

    specify
        (A => Y) = (0.057317:0.13348:0.18464, 0.086041:0.18206:0.28866);
        (A_N => Y) = (0.057616:0.13245:0.1831, 0.085717:0.18263:0.28947);
        (B => Y) = (0.064395:0.09815:0.14436, 0.096532:0.15267:0.25356);
        (B_N => Y) = (0.06561:0.098921:0.1456, 0.098573:0.15338:0.25384);
        (A => Y_N) = (0.05697:0.13201:0.1822, 0.085737:0.18274:0.28926);
        (A_N => Y_N) = (0.056841:0.1323:0.18272, 0.086038:0.18171:0.2877);
        (B => Y_N) = (0.063551:0.097993:0.14406, 0.096911:0.15179:0.25175);
        (B_N => Y_N) = (0.06546:0.09871:0.14435, 0.098076:0.15263:0.25312);
    endspecify
endmodule
`endcelldefine
