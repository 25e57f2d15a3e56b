// plaq_rombit0: written by plaq.views.verilog from plaq_tt.lib
`timescale 1ns/1ps

module plaq_rombit0 (BL, BL_N, WL, VGND, VPWR, VPB, VNB);
  input WL;
  output BL, BL_N;
  inout VGND, VPWR, VPB, VNB;

  bufif1 (BL, 1'b0, WL);
  assign BL_N = 1'bz;

  specify
    (WL => BL) = (0.000, 0.436, 0.000, 0.000, 0.000, 0.436);
  endspecify
endmodule
