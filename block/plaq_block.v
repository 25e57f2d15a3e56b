module plaq_block (
    input a, a_n,
    input b, b_n,
    input c, c_n,
    input s, s_n,
    output y, y_n,
    output carry, carry_n,
    input pc0, pc1, pc2, pc3
);

    wire a0, a0_n, b0, b0_n, c0, c0_n, s0, s0_n;
    wire p1, p1_n, g1, g1_n, o1, o1_n, c1, c1_n, wl, wl_n;
    wire bl, bl_n;
    wire s2, s2_n, t2, t2_n, g2, g2_n;

    // inputs on pc0
    plaq_buf_x1 in_a (.A(a), .A_N(a_n), .PC(pc0), .Y(a0), .Y_N(a0_n));
    plaq_buf_x1 in_b (.A(b), .A_N(b_n), .PC(pc0), .Y(b0), .Y_N(b0_n));
    plaq_buf_x1 in_c (.A(c), .A_N(c_n), .PC(pc0), .Y(c0), .Y_N(c0_n));
    plaq_buf_x1 in_s (.A(s), .A_N(s_n), .PC(pc0), .Y(s0), .Y_N(s0_n));

    // half adder, its or and the wordline pair on pc1
    plaq_xor2_x1 half_sum (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PC(pc1), .Y(p1), .Y_N(p1_n));
    plaq_and2_x1 half_carry (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PC(pc1), .Y(g1), .Y_N(g1_n));
    plaq_or2_x1 half_or (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PC(pc1), .Y(o1), .Y_N(o1_n));
    // c1 drives three slices on pc2, and the wordline pair one bit cell each
    plaq_buf_x2 pass_c (.A(c0), .A_N(c0_n), .PC(pc1), .Y(c1), .Y_N(c1_n));
    plaq_buf_x2 word (.A(s0), .A_N(s0_n), .PC(pc1), .Y(wl), .Y_N(wl_n));

    // rom column, one word of each programming
    plaq_rombit0 bit_0 (.WL(wl), .BL(bl), .BL_N(bl_n));
    plaq_rombit1 bit_1 (.WL(wl_n), .BL(bl), .BL_N(bl_n));

    // full sum, propagate term, majority and rom read on pc2
    plaq_xor2_x1 full_sum (.A(p1), .A_N(p1_n), .B(c1), .B_N(c1_n), .PC(pc2), .Y(s2), .Y_N(s2_n));
    plaq_and2_x1 propagate (.A(p1), .A_N(p1_n), .B(c1), .B_N(c1_n), .PC(pc2), .Y(t2), .Y_N(t2_n));
    // the majority of a, b and c: a | b where c is 1, a & b where it is 0
    plaq_mux2_x1 pick_carry (.A0(g1), .A0_N(g1_n), .A1(o1), .A1_N(o1_n), .S(c1), .S_N(c1_n), .PC(pc2), .Y(g2), .Y_N(g2_n));
    // the bitline stage latches the bitline that the selected bit leaves high
    plaq_bitline_x2 rom_read (.BL(bl), .BL_N(bl_n), .PC(pc2));

    // masked sum and carry = g | t on pc3
    plaq_xor2_x1 out_sum (.A(s2), .A_N(s2_n), .B(bl), .B_N(bl_n), .PC(pc3), .Y(y), .Y_N(y_n));
    plaq_or2_x1 out_carry (.A(g2), .A_N(g2_n), .B(t2), .B_N(t2_n), .PC(pc3), .Y(carry), .Y_N(carry_n));

endmodule
