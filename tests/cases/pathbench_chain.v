// an input cell driving two inverters, a case of the path bench tests
module chain (a, y, z);
    input a;
    output y, z;
    wire t, c;
    attune_srpl_in_x1 u_in (.A(a), .Y(t), .Y_N(c));
    attune_inv_x1 u_inv (.A(c), .Y(y));
    attune_inv_x1 u_other (.A(t), .Y(z));
    attune_tap tap0 ();
endmodule
