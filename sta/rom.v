module phase_chain (a, a_n, pc0, pc1, pc2, pc3);
  input a, a_n, pc0, pc1, pc2, pc3;
  wire a0, a0_n, a1, a1_n, a2, a2_n, wl0, wl0_n, wl1, wl1_n, bl, bl_n;

  // address, predecoder and decoder on phases 0 to 2
  plaq_buf_x1 address (.A(a), .A_N(a_n), .PC(pc0), .Y(a0), .Y_N(a0_n));
  plaq_buf_x1 predecode (.A(a0), .A_N(a0_n), .PC(pc1), .Y(a1), .Y_N(a1_n));
  plaq_buf_x1 decode (.A(a1), .A_N(a1_n), .PC(pc2), .Y(a2), .Y_N(a2_n));

  // wordline drivers on phase 3
  plaq_buf_x2 word0 (.A(a2_n), .A_N(a2), .PC(pc3), .Y(wl0), .Y_N(wl0_n));
  plaq_buf_x2 word1 (.A(a2), .A_N(a2_n), .PC(pc3), .Y(wl1), .Y_N(wl1_n));

  // one column of two words, read on phase 0
  plaq_rombit0 bit0 (.WL(wl0), .BL(bl), .BL_N(bl_n));
  plaq_rombit1 bit1 (.WL(wl1), .BL(bl), .BL_N(bl_n));
  plaq_bitline_x2 column (.BL(bl), .BL_N(bl_n), .PC(pc0));
endmodule
