// four-bit carry-save slice of the core set, written by python block/csa4.py
module csa4 (pp, s_in, c_in, neg, sum, carry);
    input [3:0] pp, s_in, c_in;
    input neg;
    output [3:0] sum, carry;

    wire neg_t, neg_c;
    attune_srpl_in_x1 in_neg (.A(neg), .Y(neg_t), .Y_N(neg_c));

    wire pp_t0, pp_c0, s_t0, s_c0, c_t0, c_c0, x_t0, x_c0, sum_t0, sum_c0, co_t0, co_c0;
    attune_srpl_in_x1 in_pp0 (.A(pp[0]), .Y(pp_t0), .Y_N(pp_c0));
    attune_srpl_in_x1 in_s0 (.A(s_in[0]), .Y(s_t0), .Y_N(s_c0));
    attune_srpl_in_x1 in_c0 (.A(c_in[0]), .Y(c_t0), .Y_N(c_c0));
    attune_srpl_xor2_x1 negate0 (.A(pp_t0), .A_N(pp_c0), .B(neg_t), .B_N(neg_c), .Y(x_t0), .Y_N(x_c0));
    attune_srpl_fa_x1 fa0 (.A(x_t0), .A_N(x_c0), .B(s_t0), .B_N(s_c0), .CI(c_t0), .CI_N(c_c0), .S(sum_t0), .S_N(sum_c0), .CO(co_t0), .CO_N(co_c0));
    attune_inv_x1 out_s0 (.A(sum_c0), .Y(sum[0]));
    attune_inv_x1 out_c0 (.A(co_c0), .Y(carry[0]));

    wire pp_t1, pp_c1, s_t1, s_c1, c_t1, c_c1, x_t1, x_c1, sum_t1, sum_c1, co_t1, co_c1;
    attune_srpl_in_x1 in_pp1 (.A(pp[1]), .Y(pp_t1), .Y_N(pp_c1));
    attune_srpl_in_x1 in_s1 (.A(s_in[1]), .Y(s_t1), .Y_N(s_c1));
    attune_srpl_in_x1 in_c1 (.A(c_in[1]), .Y(c_t1), .Y_N(c_c1));
    attune_srpl_xor2_x1 negate1 (.A(pp_t1), .A_N(pp_c1), .B(neg_t), .B_N(neg_c), .Y(x_t1), .Y_N(x_c1));
    attune_srpl_fa_x1 fa1 (.A(x_t1), .A_N(x_c1), .B(s_t1), .B_N(s_c1), .CI(c_t1), .CI_N(c_c1), .S(sum_t1), .S_N(sum_c1), .CO(co_t1), .CO_N(co_c1));
    attune_inv_x1 out_s1 (.A(sum_c1), .Y(sum[1]));
    attune_inv_x1 out_c1 (.A(co_c1), .Y(carry[1]));

    wire pp_t2, pp_c2, s_t2, s_c2, c_t2, c_c2, x_t2, x_c2, sum_t2, sum_c2, co_t2, co_c2;
    attune_srpl_in_x1 in_pp2 (.A(pp[2]), .Y(pp_t2), .Y_N(pp_c2));
    attune_srpl_in_x1 in_s2 (.A(s_in[2]), .Y(s_t2), .Y_N(s_c2));
    attune_srpl_in_x1 in_c2 (.A(c_in[2]), .Y(c_t2), .Y_N(c_c2));
    attune_srpl_xor2_x1 negate2 (.A(pp_t2), .A_N(pp_c2), .B(neg_t), .B_N(neg_c), .Y(x_t2), .Y_N(x_c2));
    attune_srpl_fa_x1 fa2 (.A(x_t2), .A_N(x_c2), .B(s_t2), .B_N(s_c2), .CI(c_t2), .CI_N(c_c2), .S(sum_t2), .S_N(sum_c2), .CO(co_t2), .CO_N(co_c2));
    attune_inv_x1 out_s2 (.A(sum_c2), .Y(sum[2]));
    attune_inv_x1 out_c2 (.A(co_c2), .Y(carry[2]));

    wire pp_t3, pp_c3, s_t3, s_c3, c_t3, c_c3, x_t3, x_c3, sum_t3, sum_c3, co_t3, co_c3;
    attune_srpl_in_x1 in_pp3 (.A(pp[3]), .Y(pp_t3), .Y_N(pp_c3));
    attune_srpl_in_x1 in_s3 (.A(s_in[3]), .Y(s_t3), .Y_N(s_c3));
    attune_srpl_in_x1 in_c3 (.A(c_in[3]), .Y(c_t3), .Y_N(c_c3));
    attune_srpl_xor2_x1 negate3 (.A(pp_t3), .A_N(pp_c3), .B(neg_t), .B_N(neg_c), .Y(x_t3), .Y_N(x_c3));
    attune_srpl_fa_x1 fa3 (.A(x_t3), .A_N(x_c3), .B(s_t3), .B_N(s_c3), .CI(c_t3), .CI_N(c_c3), .S(sum_t3), .S_N(sum_c3), .CO(co_t3), .CO_N(co_c3));
    attune_inv_x1 out_s3 (.A(sum_c3), .Y(sum[3]));
    attune_inv_x1 out_c3 (.A(co_c3), .Y(carry[3]));
endmodule
