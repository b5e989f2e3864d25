// Fan-out gates for the gate-loaded designs: a fan-out gate is an sg13g2_inv_2 that drives one
// more sg13g2_inv_2, so that no gate switches unloaded. synth/map_netlist.tcl reads this file
// beside the design and flattens both.

module fanout_gate (A);
  input A;
  wire mid, tail;
  sg13g2_inv_2 first (.A(A), .Y(mid));
  sg13g2_inv_2 second (.A(mid), .Y(tail));
endmodule

module fanout3 (A);
  input A;
  fanout_gate f1 (.A(A));
  fanout_gate f2 (.A(A));
  fanout_gate f3 (.A(A));
endmodule
