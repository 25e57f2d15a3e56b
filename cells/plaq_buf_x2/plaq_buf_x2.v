// plaq_buf_x2: written by plaq.views.verilog from plaq_tt.lib
`timescale 1ns/1ps

module plaq_buf_x2 (A, A_N, PC, Y, Y_N, VGND, VPWR, VPB, VNB);
  input A, A_N, PC;
  output Y, Y_N;
  inout VGND, VPWR, VPB, VNB;

  reg held;

  always @(posedge PC)
    held = A;

  bufif1 (Y, held, PC);
  notif1 (Y_N, held, PC);

  specify
    (PC => Y) = (1.375, 0.099, 0.384, 1.375, 0.384, 0.099);
    (PC => Y_N) = (1.375, 0.098, 0.376, 1.375, 0.376, 0.098);
    $setup(posedge A, posedge PC, 0.000);
    $hold(posedge PC, posedge A, 14.333);
    $hold(posedge PC, negedge A, 1.459);
    $setup(posedge A_N, posedge PC, 0.000);
    $hold(posedge PC, posedge A_N, 14.333);
    $hold(posedge PC, negedge A_N, 1.434);
  endspecify
endmodule
