// Timed paths through gate-loaded nets, in the kit's cells as instances (no mapping).
// Every net also carries the wire capacitance of sta/paths.toml; the fan-out gates are in
// synth/fanout_gates.v.

module loaded (hi, lo, i1, i2, i3, i4, i5, i6, i7, y1, y2, y3, y4, y5, y6, y7);
  input hi, lo, i1, i2, i3, i4, i5, i6, i7;
  output y1, y2, y3, y4, y5, y6, y7;
  wire n1, n2, n3, n4, n7;
  wire m1, m2, m3, m4, m5;
  wire k1, k2, k3, k4, k5;

  // two stages: sg13g2_inv_2 into one pin of the cell, whose output drives three fan-out gates
  // y1: sg13g2_a21oi_1 B1 with A1 low and A2 high
  sg13g2_inv_2 d1 (.A(i1), .Y(n1));
  sg13g2_a21oi_1 c1 (.A1(lo), .A2(hi), .B1(n1), .Y(y1));
  fanout3 l1 (.A(y1));
  // y2: sg13g2_nand3_1 A with B and C high
  sg13g2_inv_2 d2 (.A(i2), .Y(n2));
  sg13g2_nand3_1 c2 (.A(n2), .B(hi), .C(hi), .Y(y2));
  fanout3 l2 (.A(y2));
  // y3: sg13g2_inv_2 A
  sg13g2_inv_2 d3 (.A(i3), .Y(n3));
  sg13g2_inv_2 c3 (.A(n3), .Y(y3));
  fanout3 l3 (.A(y3));
  // y4: sg13g2_nor2_2 A with B low
  sg13g2_inv_2 d4 (.A(i4), .Y(n4));
  sg13g2_nor2_2 c4 (.A(n4), .B(lo), .Y(y4));
  fanout3 l4 (.A(y4));
  // y7: sg13g2_mux2_1 S with A0 low and A1 high
  sg13g2_inv_2 d7 (.A(i7), .Y(n7));
  sg13g2_mux2_1 c7 (.A0(lo), .A1(hi), .S(n7), .X(y7));
  fanout3 l7 (.A(y7));

  // y5: sg13g2_buf_8, sg13g2_mux2_1 A0 (S low, A1 high), sg13g2_a21oi_1 B1 (A1 low, A2 high),
  // sg13g2_nand3_1 C (A and B high), sg13g2_nor2_2 A (B low) and sg13g2_inv_2 into the port's load;
  // every net between them drives three fan-out gates
  sg13g2_buf_8 p1 (.A(i5), .X(m1));
  fanout3 lm1 (.A(m1));
  sg13g2_mux2_1 p2 (.A0(m1), .A1(hi), .S(lo), .X(m2));
  fanout3 lm2 (.A(m2));
  sg13g2_a21oi_1 p3 (.A1(lo), .A2(hi), .B1(m2), .Y(m3));
  fanout3 lm3 (.A(m3));
  sg13g2_nand3_1 p4 (.A(hi), .B(hi), .C(m3), .Y(m4));
  fanout3 lm4 (.A(m4));
  sg13g2_nor2_2 p5 (.A(m4), .B(lo), .Y(m5));
  fanout3 lm5 (.A(m5));
  sg13g2_inv_2 p6 (.A(m5), .Y(y5));

  // y6: five sg13g2_inv_2 at a fan-out of four, then sg13g2_buf_8 into the port's load
  sg13g2_inv_2 q1 (.A(i6), .Y(k1));
  fanout3 lk1 (.A(k1));
  sg13g2_inv_2 q2 (.A(k1), .Y(k2));
  fanout3 lk2 (.A(k2));
  sg13g2_inv_2 q3 (.A(k2), .Y(k3));
  fanout3 lk3 (.A(k3));
  sg13g2_inv_2 q4 (.A(k3), .Y(k4));
  fanout3 lk4 (.A(k4));
  sg13g2_inv_2 q5 (.A(k4), .Y(k5));
  fanout3 lk5 (.A(k5));
  sg13g2_buf_8 q6 (.A(k5), .X(y6));
endmodule
