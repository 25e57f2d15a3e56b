// plaq_rom16: written by plaq.views.verilog from its table
`timescale 1ns/1ps

module plaq_rom16 (A0, A1, A2, A3, A0_N, A1_N, A2_N, A3_N, D0, D1, D2, D3, D0_N, D1_N, D2_N, D3_N, pc0, pc1, pc2, pc3, VGND, VPWR);
  input A0, A1, A2, A3, A0_N, A1_N, A2_N, A3_N;
  input pc0, pc1, pc2, pc3;
  output D0, D1, D2, D3, D0_N, D1_N, D2_N, D3_N;
  inout VGND, VPWR;

  reg [3:0] registered, predecoded, decoded, selected, held;

  function [3:0] word;
    input [3:0] number;
    case (number)
      4'h0: word = 4'hC;
      4'h1: word = 4'h5;
      4'h2: word = 4'h6;
      4'h3: word = 4'hB;
      4'h4: word = 4'h9;
      4'h5: word = 4'h0;
      4'h6: word = 4'hA;
      4'h7: word = 4'hD;
      4'h8: word = 4'h3;
      4'h9: word = 4'hE;
      4'hA: word = 4'hF;
      4'hB: word = 4'h8;
      4'hC: word = 4'h4;
      4'hD: word = 4'h7;
      4'hE: word = 4'h1;
      4'hF: word = 4'h2;
      default: word = 4'bxxxx;
    endcase
  endfunction

  always @(posedge pc0) begin
    held = selected;
    registered = ((A0 ^ A0_N) & (A1 ^ A1_N) & (A2 ^ A2_N) & (A3 ^ A3_N)) ? {A3, A2, A1, A0} : 4'bxxxx;
  end

  always @(posedge pc1)
    predecoded = registered;

  always @(posedge pc2)
    decoded = predecoded;

  always @(posedge pc3)
    selected = word(decoded);

  bufif1 (D0, held[0], pc0);
  notif1 (D0_N, held[0], pc0);
  bufif1 (D1, held[1], pc0);
  notif1 (D1_N, held[1], pc0);
  bufif1 (D2, held[2], pc0);
  notif1 (D2_N, held[2], pc0);
  bufif1 (D3, held[3], pc0);
  notif1 (D3_N, held[3], pc0);
endmodule
