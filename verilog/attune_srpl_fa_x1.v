// written by attune build from topology srpl_fa
`timescale 1ns/1ps
`celldefine
module attune_srpl_fa_x1 (S, S_N, CO, CO_N, A, A_N, B, B_N, CI, CI_N);
    output S, S_N, CO, CO_N;
    input A, A_N, B, B_N, CI, CI_N;

    assign S = A ^ B ^ CI;
    assign S_N = ~(A ^ B ^ CI);
    assign CO = (A & B) | (CI & (A ^ B));
    assign CO_N = ~((A & B) | (CI & (A ^ B)));
endmodule
`endcelldefine
