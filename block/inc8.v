// 8-bit incrementer, {CO, S} = A + CI, as a Sklansky prefix tree over CI and A[0..7].
// with no second operand every bit generate is 0 and every bit propagate is A[i], so each carry is the AND
// of CI and the bits below it. a carry of four signals is AND4_X1, one of three groups (c2, c5) is GEN3_X1
// with G2 and G1 on TIE LO, and the others are GEN2_X1 with G1 on TIE LO.
// an AND2 is MAJ3_X1 with LO on C, whose nFET then stays off: that leaves Rt(delta / (!A + !B)),
// the widest window of the three inputs that could take the constant.
// BUF_X2 drives c3, the carry of the most loads, and ci_buf, so that CI loads the block's driver with one
// cell input instead of four (inc8 incrementer, section Buffers).

module inc8 (
    A,
    CI,
    S,
    CO
);

    input  [7:0] A;
    input        CI;
    output [7:0] S;
    output       CO;

    wire lo;
    wire p_4_3;
    wire ci_buf, c1, c2, c3_and, c3, c4, c5, c6, c7;
    wire a0_n, a1_n, a2_n, a3_n, a4_n, a5_n, a6_n, a7_n;
    wire ci_n, c1_n, c2_n, c3_n, c4_n, c5_n, c6_n, c7_n;
    wire set0, set1, set2, set3, set4, set5, set6, set7;

    TIE tie (.HI(), .LO(lo));

    // group propagate
    MAJ3_X1 and_p_4_3 (.A(A[4]), .B(A[3]), .C(lo), .X(p_4_3));

    // carries
    BUF_X2 buf_ci (.A(CI), .X(ci_buf));
    GEN2_X1 gen_c1 (.G1(lo), .P1(A[0]), .G0(ci_buf), .X(c1));
    GEN3_X1 gen_c2 (.G2(lo), .P2(A[1]), .G1(lo), .P1(A[0]), .G0(ci_buf), .X(c2));
    AND4_X1 and_c3 (.A(ci_buf), .B(A[0]), .C(A[1]), .D(A[2]), .X(c3_and));
    BUF_X2 buf_c3 (.A(c3_and), .X(c3));
    GEN2_X1 gen_c4 (.G1(lo), .P1(A[3]), .G0(c3), .X(c4));
    GEN3_X1 gen_c5 (.G2(lo), .P2(A[4]), .G1(lo), .P1(A[3]), .G0(c3), .X(c5));
    AND4_X1 and_c6 (.A(c3), .B(A[3]), .C(A[4]), .D(A[5]), .X(c6));
    AND4_X1 and_c7 (.A(c3), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));
    GEN2_X1 gen_co (.G1(lo), .P1(A[7]), .G0(c7), .X(CO));

    // sums: S[i] = A[i] xor c[i] = GEN2(!A[i] c[i], A[i], !c[i])
    INV_X1 inv_a0 (.A(A[0]), .Y(a0_n));
    INV_X1 inv_a1 (.A(A[1]), .Y(a1_n));
    INV_X1 inv_a2 (.A(A[2]), .Y(a2_n));
    INV_X1 inv_a3 (.A(A[3]), .Y(a3_n));
    INV_X1 inv_a4 (.A(A[4]), .Y(a4_n));
    INV_X1 inv_a5 (.A(A[5]), .Y(a5_n));
    INV_X1 inv_a6 (.A(A[6]), .Y(a6_n));
    INV_X1 inv_a7 (.A(A[7]), .Y(a7_n));

    INV_X1 inv_ci (.A(ci_buf), .Y(ci_n));
    INV_X1 inv_c1 (.A(c1), .Y(c1_n));
    INV_X1 inv_c2 (.A(c2), .Y(c2_n));
    INV_X1 inv_c3 (.A(c3), .Y(c3_n));
    INV_X1 inv_c4 (.A(c4), .Y(c4_n));
    INV_X1 inv_c5 (.A(c5), .Y(c5_n));
    INV_X1 inv_c6 (.A(c6), .Y(c6_n));
    INV_X1 inv_c7 (.A(c7), .Y(c7_n));

    MAJ3_X1 and_set0 (.A(a0_n), .B(ci_buf), .C(lo), .X(set0));
    MAJ3_X1 and_set1 (.A(a1_n), .B(c1), .C(lo), .X(set1));
    MAJ3_X1 and_set2 (.A(a2_n), .B(c2), .C(lo), .X(set2));
    MAJ3_X1 and_set3 (.A(a3_n), .B(c3), .C(lo), .X(set3));
    MAJ3_X1 and_set4 (.A(a4_n), .B(c4), .C(lo), .X(set4));
    MAJ3_X1 and_set5 (.A(a5_n), .B(c5), .C(lo), .X(set5));
    MAJ3_X1 and_set6 (.A(a6_n), .B(c6), .C(lo), .X(set6));
    MAJ3_X1 and_set7 (.A(a7_n), .B(c7), .C(lo), .X(set7));

    GEN2_X1 xor_s0 (.G1(set0), .P1(A[0]), .G0(ci_n), .X(S[0]));
    GEN2_X1 xor_s1 (.G1(set1), .P1(A[1]), .G0(c1_n), .X(S[1]));
    GEN2_X1 xor_s2 (.G1(set2), .P1(A[2]), .G0(c2_n), .X(S[2]));
    GEN2_X1 xor_s3 (.G1(set3), .P1(A[3]), .G0(c3_n), .X(S[3]));
    GEN2_X1 xor_s4 (.G1(set4), .P1(A[4]), .G0(c4_n), .X(S[4]));
    GEN2_X1 xor_s5 (.G1(set5), .P1(A[5]), .G0(c5_n), .X(S[5]));
    GEN2_X1 xor_s6 (.G1(set6), .P1(A[6]), .G0(c6_n), .X(S[6]));
    GEN2_X1 xor_s7 (.G1(set7), .P1(A[7]), .G0(c7_n), .X(S[7]));

endmodule
