// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);

    specify
        (A => Y) = (0.107438:0.136186:0.184719, 0.135886:0.185931:0.29037);
        (B => Y) = (0.102287:0.133712:0.18486, 0.139539:0.189717:0.293288);
        (A => Y_N) = (0.107146:0.135631:0.183846, 0.135778:0.18558:0.289261);
        (B => Y_N) = (0.102037:0.13302:0.183921, 0.13928:0.189124:0.29206);
    endspecify
endmodule
`endcelldefine
