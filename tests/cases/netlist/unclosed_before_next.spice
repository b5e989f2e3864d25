* Subcircuit left open when the next one starts
.subckt case_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.subckt case_buf X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
