// Inverter and buffer chains in the mapping's stand-in cells, mapped by the techmap alone
module chain (a, b, y, w, v, z);
  input a, b;
  output y, w, v, z;
  wire n1, n2, n3, n4, n5;

  // a: two inverters, a fanout of three, then a buffer to y
  plumbdelay_not u1 (.A(a), .Y(n1));
  plumbdelay_not u2 (.A(n1), .Y(n2));
  plumbdelay_not u3 (.A(n2), .Y(n3));
  plumbdelay_not u4 (.A(n2), .Y(w));
  plumbdelay_not u5 (.A(n2), .Y(v));
  plumbdelay_buf u6 (.A(n3), .Y(y));

  // b: buffer, inverter, buffer to z
  plumbdelay_buf u7 (.A(b), .Y(n4));
  plumbdelay_not u8 (.A(n4), .Y(n5));
  plumbdelay_buf u9 (.A(n5), .Y(z));
endmodule
