// two outputs with unequal paths: Y is 3 cells from A and 1 from B, Z is 2 cells from B and 1 from A

module paths (
    A,
    B,
    Y,
    Z
);

    input  A;
    input  B;
    output Y;
    output Z;

    wire a_n, a_p, b_n;

    INV_X1 inv_a (.A(A), .Y(a_n));
    INV_X1 buf_a (.A(a_n), .Y(a_p));
    GEN2_X1 gen_y (.G1(a_p), .P1(B), .G0(B), .X(Y));

    INV_X1 inv_b (.A(B), .Y(b_n));
    GEN2_X1 gen_z (.G1(b_n), .P1(A), .G0(A), .X(Z));

endmodule
