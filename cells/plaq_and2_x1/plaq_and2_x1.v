// plaq_and2_x1: written by plaq.views.verilog from plaq_tt.lib
`timescale 1ns/1ps

module plaq_and2_x1 (A, A_N, B, B_N, PC, Y, Y_N, VGND, VPWR, VPB, VNB);
  input A, A_N, B, B_N, PC;
  output Y, Y_N;
  inout VGND, VPWR, VPB, VNB;

  reg held;

  always @(posedge PC)
    held = A & B;

  bufif1 (Y, held, PC);
  notif1 (Y_N, held, PC);

  specify
    (PC => Y) = (1.878, 0.325, 0.000, 1.878, 0.000, 0.325);
    (PC => Y_N) = (1.921, 0.338, 0.000, 1.921, 0.000, 0.338);
    $setup(posedge A, posedge PC, 0.000);
    $hold(posedge PC, posedge A, 14.333);
    $hold(posedge PC, negedge A, 1.688);
    $setup(posedge A_N, posedge PC, 0.000);
    $hold(posedge PC, posedge A_N, 14.333);
    $hold(posedge PC, negedge A_N, 1.621);
    $setup(posedge B, posedge PC, 0.000);
    $hold(posedge PC, posedge B, 14.333);
    $hold(posedge PC, negedge B, 1.506);
    $setup(posedge B_N, posedge PC, 0.000);
    $hold(posedge PC, posedge B_N, 14.333);
    $hold(posedge PC, negedge B_N, 1.495);
  endspecify
endmodule
