// Six sg13g2_inv_2 at a fan-out of four, the one cell that both libraries hold at every corner.
// Every net also carries the wire capacitance of sta/paths.toml; the fan-out gates are in
// synth/fanout_gates.v.

module fanout (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5;

  sg13g2_inv_2 u1 (.A(a), .Y(n1));
  fanout3 l1 (.A(n1));
  sg13g2_inv_2 u2 (.A(n1), .Y(n2));
  fanout3 l2 (.A(n2));
  sg13g2_inv_2 u3 (.A(n2), .Y(n3));
  fanout3 l3 (.A(n3));
  sg13g2_inv_2 u4 (.A(n3), .Y(n4));
  fanout3 l4 (.A(n4));
  sg13g2_inv_2 u5 (.A(n4), .Y(n5));
  fanout3 l5 (.A(n5));
  sg13g2_inv_2 u6 (.A(n5), .Y(y));
  fanout3 l6 (.A(y));
  fanout_gate l7 (.A(y));
endmodule
