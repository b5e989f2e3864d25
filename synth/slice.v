// Adder and comparator slice with a select, for mapping and timed paths
module slice (a0, a1, b0, b1, c, s, sum0, carry, eq, sel, nz);
  input a0, a1, b0, b1, c, s;
  output sum0, carry, eq, sel, nz;

  // half adder on bit 0, with c as a carry in that sets the carry alone
  assign sum0 = a0 ^ b0;
  assign carry = (a0 & b0) | c;

  // two-bit equality
  assign eq = ~((a0 ^ b0) | (a1 ^ b1));

  // select between the high bits
  assign sel = s ? a1 : b1;

  // a0, a1 and c not all high
  assign nz = ~(a0 & a1 & c);
endmodule
