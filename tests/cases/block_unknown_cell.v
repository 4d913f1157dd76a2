// made-up slice that names a cell with no LEF
module csa4 (a, y);
    input a;
    output y;
    attune_inv_x1 first (.A(a), .Y(b));
    attune_nand9_x1 second (.A(b), .Y(y));
endmodule
