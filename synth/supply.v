// NOT and BUF onto the library's cells; NO_INV and NO_BUF name the cells it lacks
(* techmap_celltype = "plumbdelay_not" *)
module supply_not (A, Y);
  input A;
  output Y;
`ifdef NO_INV
  sg13g2_nor2_2 _TECHMAP_REPLACE_ (.A(A), .B(1'b0), .Y(Y));
`else
  sg13g2_inv_2 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
`endif
endmodule

(* techmap_celltype = "plumbdelay_buf" *)
module supply_buf (A, Y);
  input A;
  output Y;
`ifdef NO_BUF
  wire middle;
  plumbdelay_not first (.A(A), .Y(middle));
  plumbdelay_not second (.A(middle), .Y(Y));
`else
  sg13g2_buf_8 _TECHMAP_REPLACE_ (.A(A), .X(Y));
`endif
endmodule
