// plaq_mux2_x1: written by plaq.views.verilog from plaq_tt.lib
`timescale 1ns/1ps

module plaq_mux2_x1 (A0, A0_N, A1, A1_N, S, S_N, PC, Y, Y_N, VGND, VPWR, VPB, VNB);
  input A0, A0_N, A1, A1_N, S, S_N, PC;
  output Y, Y_N;
  inout VGND, VPWR, VPB, VNB;

  reg held;

  always @(posedge PC)
    held = (S & A1) | (!S & A0);

  bufif1 (Y, held, PC);
  notif1 (Y_N, held, PC);

  specify
    (PC => Y) = (1.939, 0.344, 0.000, 1.939, 0.000, 0.344);
    (PC => Y_N) = (1.948, 0.342, 0.000, 1.948, 0.000, 0.342);
    $setup(posedge A0, posedge PC, 0.000);
    $hold(posedge PC, posedge A0, 14.333);
    $hold(posedge PC, negedge A0, 1.529);
    $setup(posedge A0_N, posedge PC, 0.000);
    $hold(posedge PC, posedge A0_N, 14.333);
    $hold(posedge PC, negedge A0_N, 1.525);
    $setup(posedge A1, posedge PC, 0.000);
    $hold(posedge PC, posedge A1, 14.333);
    $hold(posedge PC, negedge A1, 1.614);
    $setup(posedge A1_N, posedge PC, 0.000);
    $hold(posedge PC, posedge A1_N, 14.333);
    $hold(posedge PC, negedge A1_N, 1.577);
    $setup(posedge S, posedge PC, 0.000);
    $hold(posedge PC, posedge S, 14.333);
    $hold(posedge PC, negedge S, 1.333);
    $setup(posedge S_N, posedge PC, 0.000);
    $hold(posedge PC, posedge S_N, 14.333);
    $hold(posedge PC, negedge S_N, 1.333);
  endspecify
endmodule
