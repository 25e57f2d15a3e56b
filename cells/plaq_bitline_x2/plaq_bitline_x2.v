// plaq_bitline_x2: written by plaq.views.verilog from plaq_tt.lib
`timescale 1ns/1ps

module plaq_bitline_x2 (BL, BL_N, PC, VGND, VPWR, VPB, VNB);
  inout BL, BL_N;
  input PC;
  inout VGND, VPWR, VPB, VNB;

  reg held, driven = 1'b0;

  // a bit cell pulls one bitline low and leaves the other floating. The stage drives the
  // bitlines only once it has sampled them, so the rise of PC never races its own drive
  always @(posedge PC) begin
    held = BL_N === 1'b0 ? 1'b1 : BL === 1'b0 ? 1'b0 : 1'bx;
    driven = 1'b1;
  end

  always @(negedge PC)
    driven = 1'b0;

  bufif1 (BL, held, driven);
  notif1 (BL_N, held, driven);

  specify
    (PC => BL) = (1.381, 0.196, 0.389, 1.381, 0.389, 0.196);
    (PC => BL_N) = (1.381, 0.197, 0.381, 1.381, 0.381, 0.197);
    $setup(negedge BL, posedge PC, 0.000);
    $hold(posedge PC, posedge BL, 1.640);
    $hold(posedge PC, negedge BL, 14.333);
    $setup(negedge BL_N, posedge PC, 0.000);
    $hold(posedge PC, posedge BL_N, 1.640);
    $hold(posedge PC, negedge BL_N, 14.333);
  endspecify
endmodule
