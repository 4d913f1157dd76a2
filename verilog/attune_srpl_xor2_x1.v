// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);

    specify
        (A => Y) = (0.06449:0.14524:0.20439, 0.099435:0.20503:0.33089);
        (A_N => Y) = (0.064302:0.1457:0.20505, 0.099234:0.2059:0.33234);
        (B => Y) = (0.087068:0.12312:0.1881, 0.12891:0.19119:0.31868);
        (B_N => Y) = (0.087068:0.12312:0.1881, 0.12891:0.19119:0.31868);
        (A => Y_N) = (0.063275:0.14239:0.20022, 0.094678:0.19871:0.32117);
        (A_N => Y_N) = (0.0629:0.1435:0.20193, 0.09476:0.19879:0.32142);
        (B => Y_N) = (0.085029:0.12064:0.18408, 0.12519:0.18513:0.30933);
        (B_N => Y_N) = (0.085029:0.12064:0.18408, 0.12519:0.18513:0.30933);
    endspecify
endmodule
`endcelldefine
