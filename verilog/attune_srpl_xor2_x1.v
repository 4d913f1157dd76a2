// written by attune verilog from topology srpl_xor2 and the Liberty of attune_ff_1p32V_m40C, attune_tt_1p20V_27C, attune_ss_1p08V_m40C (min:typ:max)
`timescale 1ns/1ps
`celldefine
module attune_srpl_xor2_x1 (Y, Y_N, A, A_N, B, B_N);
    output Y, Y_N;
    input A, A_N, B, B_N;

    assign Y = A ^ B;
    assign Y_N = ~(A ^ B);

    specify
        (A => Y) = (0.058421:0.13392:0.18556, 0.089501:0.18932:0.30186);
        (A_N => Y) = (0.058141:0.13653:0.18913, 0.090412:0.18889:0.30092);
        (B => Y) = (0.065934:0.10012:0.14749, 0.10028:0.15646:0.26062);
        (B_N => Y) = (0.065871:0.09987:0.14712, 0.099823:0.15678:0.26106);
        (A => Y_N) = (0.059733:0.13712:0.19131, 0.089505:0.18798:0.30047);
        (A_N => Y_N) = (0.06022:0.13726:0.19102, 0.089298:0.19049:0.30392);
        (B => Y_N) = (0.066397:0.10047:0.14829, 0.1011:0.15854:0.265);
        (B_N => Y_N) = (0.065989:0.10074:0.14866, 0.10108:0.15824:0.26455);
    endspecify
endmodule
`endcelldefine
