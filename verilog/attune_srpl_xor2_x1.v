// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);

    specify
        (A => Y) = (0.061675:0.14476:0.20396, 0.09969:0.2006:0.32563);
        (A_N => Y) = (0.061926:0.13835:0.195, 0.095886:0.206:0.33527);
        (B => Y) = (0.086854:0.11973:0.17746, 0.1299:0.18825:0.3082);
        (B_N => Y) = (0.086854:0.11973:0.17746, 0.1299:0.18825:0.3082);
        (A => Y_N) = (0.065691:0.14266:0.20161, 0.096728:0.20735:0.33731);
        (A_N => Y_N) = (0.062601:0.14705:0.20993, 0.097861:0.19973:0.32702);
        (B => Y_N) = (0.08831:0.12183:0.18071, 0.13082:0.19028:0.31373);
        (B_N => Y_N) = (0.08831:0.12183:0.18071, 0.13082:0.19028:0.31373);
    endspecify
endmodule
`endcelldefine
