import subprocess

import pytest

from plaq.rom import SBOX
from plaq.views import rom


def test_every_pair_follows_once():
    order = rom.every_pair()
    assert len(set(zip(order, order[1:]))) == 256 and len(order) == 257


def test_model_reads_the_table_one_period_after_the_address(tmp_path):
    model = tmp_path / "rom.v"
    model.write_text(rom.model(SBOX))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/1ps
module bench;
  reg [3:0] a = 0, a_n = 0;
  reg pc0 = 0, pc1 = 0, pc2 = 0, pc3 = 0;
  wire [3:0] d, d_n;
  integer word;
  plaq_rom16 rom (.A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .A0_N(a_n[0]), .A1_N(a_n[1]), .A2_N(a_n[2]), .A3_N(a_n[3]),
                  .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D0_N(d_n[0]), .D1_N(d_n[1]), .D2_N(d_n[2]), .D3_N(d_n[3]),
                  .pc0(pc0), .pc1(pc1), .pc2(pc2), .pc3(pc3), .VGND(), .VPWR());
  initial begin
    for (word = 0; word < 17; word = word + 1) begin
      pc2 = 1; pc0 = 0; a = word % 16; a_n = ~(word % 16); #10;
      pc3 = 1; pc1 = 0; #10;
      pc0 = 1; pc2 = 0; #10;
      if (word > 0) $display("read %0d %h %h", word - 1, d, ~d_n);
      pc1 = 1; pc3 = 0; a = 0; a_n = 0; #10;
    end
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    printed = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout.split("\n")
    reads = [line.split() for line in printed if line.startswith("read")]
    assert [(int(word), int(value, 16), int(complement, 16)) for _, word, value, complement in reads] == \
        [(word, SBOX[word], SBOX[word]) for word in range(16)]


def test_an_illegal_address_pair_reads_as_unknown(tmp_path):
    assert "4'bxxxx" in rom.model(SBOX) and "(A0 ^ A0_N)" in rom.model(SBOX)
