// inc8 built from sky130_fd_sc_hd cells, instance for instance apart from GEN3_X1, for comparison with the merta
// blocks.
// INV_X1, BUF_X2, MAJ3_X1, AND4_X1 and TIE become inv_1, buf_2, maj3_1, and4_1 and conb_1 with the same pins.
// GEN2_X1 becomes a21o_1, X = (A1 & A2) | B1, with P1 on A1, G0 on A2 and G1 on B1.
// the kit has no GEN3_X1, so each one becomes two a21o_1 in series. the inner one, gen_cN_inner, gives
// G1 + P1 G0 on the net cN_inner, and the outer one keeps the instance name with P2 on A1, cN_inner on A2
// and G2 on B1.

module inc8_kit (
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
    wire ci_buf, c1, c2_inner, c2, c3_and, c3, c4, c5_inner, c5, c6, c7;
    wire a0_n, a1_n, a2_n, a3_n, a4_n, a5_n, a6_n, a7_n;
    wire ci_n, c1_n, c2_n, c3_n, c4_n, c5_n, c6_n, c7_n;
    wire set0, set1, set2, set3, set4, set5, set6, set7;

    sky130_fd_sc_hd__conb_1 tie (.HI(), .LO(lo));

    // group propagate
    sky130_fd_sc_hd__maj3_1 and_p_4_3 (.A(A[4]), .B(A[3]), .C(lo), .X(p_4_3));

    // carries
    sky130_fd_sc_hd__buf_2 buf_ci (.A(CI), .X(ci_buf));
    sky130_fd_sc_hd__a21o_1 gen_c1 (.A1(A[0]), .A2(ci_buf), .B1(lo), .X(c1));
    sky130_fd_sc_hd__a21o_1 gen_c2_inner (.A1(A[0]), .A2(ci_buf), .B1(lo), .X(c2_inner));
    sky130_fd_sc_hd__a21o_1 gen_c2 (.A1(A[1]), .A2(c2_inner), .B1(lo), .X(c2));
    sky130_fd_sc_hd__and4_1 and_c3 (.A(ci_buf), .B(A[0]), .C(A[1]), .D(A[2]), .X(c3_and));
    sky130_fd_sc_hd__buf_2 buf_c3 (.A(c3_and), .X(c3));
    sky130_fd_sc_hd__a21o_1 gen_c4 (.A1(A[3]), .A2(c3), .B1(lo), .X(c4));
    sky130_fd_sc_hd__a21o_1 gen_c5_inner (.A1(A[3]), .A2(c3), .B1(lo), .X(c5_inner));
    sky130_fd_sc_hd__a21o_1 gen_c5 (.A1(A[4]), .A2(c5_inner), .B1(lo), .X(c5));
    sky130_fd_sc_hd__and4_1 and_c6 (.A(c3), .B(A[3]), .C(A[4]), .D(A[5]), .X(c6));
    sky130_fd_sc_hd__and4_1 and_c7 (.A(c3), .B(p_4_3), .C(A[5]), .D(A[6]), .X(c7));
    sky130_fd_sc_hd__a21o_1 gen_co (.A1(A[7]), .A2(c7), .B1(lo), .X(CO));

    // sums: S[i] = A[i] xor c[i] = (A[i] & !c[i]) | (!A[i] & c[i])
    sky130_fd_sc_hd__inv_1 inv_a0 (.A(A[0]), .Y(a0_n));
    sky130_fd_sc_hd__inv_1 inv_a1 (.A(A[1]), .Y(a1_n));
    sky130_fd_sc_hd__inv_1 inv_a2 (.A(A[2]), .Y(a2_n));
    sky130_fd_sc_hd__inv_1 inv_a3 (.A(A[3]), .Y(a3_n));
    sky130_fd_sc_hd__inv_1 inv_a4 (.A(A[4]), .Y(a4_n));
    sky130_fd_sc_hd__inv_1 inv_a5 (.A(A[5]), .Y(a5_n));
    sky130_fd_sc_hd__inv_1 inv_a6 (.A(A[6]), .Y(a6_n));
    sky130_fd_sc_hd__inv_1 inv_a7 (.A(A[7]), .Y(a7_n));

    sky130_fd_sc_hd__inv_1 inv_ci (.A(ci_buf), .Y(ci_n));
    sky130_fd_sc_hd__inv_1 inv_c1 (.A(c1), .Y(c1_n));
    sky130_fd_sc_hd__inv_1 inv_c2 (.A(c2), .Y(c2_n));
    sky130_fd_sc_hd__inv_1 inv_c3 (.A(c3), .Y(c3_n));
    sky130_fd_sc_hd__inv_1 inv_c4 (.A(c4), .Y(c4_n));
    sky130_fd_sc_hd__inv_1 inv_c5 (.A(c5), .Y(c5_n));
    sky130_fd_sc_hd__inv_1 inv_c6 (.A(c6), .Y(c6_n));
    sky130_fd_sc_hd__inv_1 inv_c7 (.A(c7), .Y(c7_n));

    sky130_fd_sc_hd__maj3_1 and_set0 (.A(a0_n), .B(ci_buf), .C(lo), .X(set0));
    sky130_fd_sc_hd__maj3_1 and_set1 (.A(a1_n), .B(c1), .C(lo), .X(set1));
    sky130_fd_sc_hd__maj3_1 and_set2 (.A(a2_n), .B(c2), .C(lo), .X(set2));
    sky130_fd_sc_hd__maj3_1 and_set3 (.A(a3_n), .B(c3), .C(lo), .X(set3));
    sky130_fd_sc_hd__maj3_1 and_set4 (.A(a4_n), .B(c4), .C(lo), .X(set4));
    sky130_fd_sc_hd__maj3_1 and_set5 (.A(a5_n), .B(c5), .C(lo), .X(set5));
    sky130_fd_sc_hd__maj3_1 and_set6 (.A(a6_n), .B(c6), .C(lo), .X(set6));
    sky130_fd_sc_hd__maj3_1 and_set7 (.A(a7_n), .B(c7), .C(lo), .X(set7));

    sky130_fd_sc_hd__a21o_1 xor_s0 (.A1(A[0]), .A2(ci_n), .B1(set0), .X(S[0]));
    sky130_fd_sc_hd__a21o_1 xor_s1 (.A1(A[1]), .A2(c1_n), .B1(set1), .X(S[1]));
    sky130_fd_sc_hd__a21o_1 xor_s2 (.A1(A[2]), .A2(c2_n), .B1(set2), .X(S[2]));
    sky130_fd_sc_hd__a21o_1 xor_s3 (.A1(A[3]), .A2(c3_n), .B1(set3), .X(S[3]));
    sky130_fd_sc_hd__a21o_1 xor_s4 (.A1(A[4]), .A2(c4_n), .B1(set4), .X(S[4]));
    sky130_fd_sc_hd__a21o_1 xor_s5 (.A1(A[5]), .A2(c5_n), .B1(set5), .X(S[5]));
    sky130_fd_sc_hd__a21o_1 xor_s6 (.A1(A[6]), .A2(c6_n), .B1(set6), .X(S[6]));
    sky130_fd_sc_hd__a21o_1 xor_s7 (.A1(A[7]), .A2(c7_n), .B1(set7), .X(S[7]));

endmodule
