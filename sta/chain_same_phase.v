module phase_chain (a, a_n, b, b_n, c, c_n, pc0, pc1, pc2, pc3, y, y_n);
  input a, a_n, b, b_n, c, c_n, pc0, pc1, pc2, pc3;
  output y, y_n;
  wire m2, m2_n, a0, a0_n, b0, b0_n, c0, c0_n, c1, c1_n, c2, c2_n, p1, p1_n, x2, x2_n;

  // phase 0
  plaq_buf_x1 buf_a (.A(a), .A_N(a_n), .PC(pc0), .Y(a0), .Y_N(a0_n));
  plaq_buf_x1 buf_b (.A(b), .A_N(b_n), .PC(pc0), .Y(b0), .Y_N(b0_n));
  plaq_buf_x1 buf_c (.A(c), .A_N(c_n), .PC(pc0), .Y(c0), .Y_N(c0_n));

  // phase 1
  plaq_and2_x1 and_ab (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PC(pc1), .Y(p1), .Y_N(p1_n));
  plaq_or2_x1 or_bc (.A(b0), .A_N(b0_n), .B(c0), .B_N(c0_n), .PC(pc1), .Y(c1), .Y_N(c1_n));

  // phase 2, with xor_pc reading buf_c2 of its own phase
  plaq_buf_x1 buf_m2 (.A(c1), .A_N(c1_n), .PC(pc2), .Y(m2), .Y_N(m2_n));
  plaq_buf_x1 buf_c2 (.A(c1), .A_N(c1_n), .PC(pc2), .Y(c2), .Y_N(c2_n));
  plaq_xor2_x1 xor_pc (.A(p1), .A_N(p1_n), .B(c2), .B_N(c2_n), .PC(pc2), .Y(x2), .Y_N(x2_n));

  // phase 3
  plaq_mux2_x1 mux_y (.A0(x2), .A0_N(x2_n), .A1(m2), .A1_N(m2_n), .S(m2), .S_N(m2_n), .PC(pc3), .Y(y), .Y_N(y_n));
endmodule
