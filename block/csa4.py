import sys

# per bit: partial product, incoming sum and incoming carry through input cells, the Booth negate applied to the
# partial product by XOR2, one adder, and inverters on S_N and CO_N for the single-rail outputs
BITS = 4


def netlist(bits=BITS):
    lines = [
        "// four-bit carry-save slice of the core set, written by python block/csa4.py",
        "module csa4 (pp, s_in, c_in, neg, sum, carry);",
        f"    input [{bits - 1}:0] pp, s_in, c_in;",
        "    input neg;",
        f"    output [{bits - 1}:0] sum, carry;",
        "",
        "    wire neg_t, neg_c;",
        "    attune_srpl_in_x1 in_neg (.A(neg), .Y(neg_t), .Y_N(neg_c));",
    ]
    for bit in range(bits):
        wires = [f"{name}{bit}" for name in ("pp_t", "pp_c", "s_t", "s_c", "c_t", "c_c", "x_t", "x_c",
                                             "sum_t", "sum_c", "co_t", "co_c")]
        lines += [
            "",
            f"    wire {', '.join(wires)};",
            f"    attune_srpl_in_x1 in_pp{bit} (.A(pp[{bit}]), .Y(pp_t{bit}), .Y_N(pp_c{bit}));",
            f"    attune_srpl_in_x1 in_s{bit} (.A(s_in[{bit}]), .Y(s_t{bit}), .Y_N(s_c{bit}));",
            f"    attune_srpl_in_x1 in_c{bit} (.A(c_in[{bit}]), .Y(c_t{bit}), .Y_N(c_c{bit}));",
            f"    attune_srpl_xor2_x1 negate{bit} (.A(pp_t{bit}), .A_N(pp_c{bit}), .B(neg_t), .B_N(neg_c), "
            f".Y(x_t{bit}), .Y_N(x_c{bit}));",
            f"    attune_srpl_fa_x1 fa{bit} (.A(x_t{bit}), .A_N(x_c{bit}), .B(s_t{bit}), .B_N(s_c{bit}), "
            f".CI(c_t{bit}), .CI_N(c_c{bit}), .S(sum_t{bit}), .S_N(sum_c{bit}), .CO(co_t{bit}), .CO_N(co_c{bit}));",
            f"    attune_inv_x1 out_s{bit} (.A(sum_c{bit}), .Y(sum[{bit}]));",
            f"    attune_inv_x1 out_c{bit} (.A(co_c{bit}), .Y(carry[{bit}]));",
        ]
    lines += ["endmodule", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(netlist())
