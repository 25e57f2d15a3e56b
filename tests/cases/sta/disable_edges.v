module disable_edges (pc, a, y);
  input pc, a;
  output y;

  edge_register register (.A(a), .PC(pc), .Y(y));
endmodule
