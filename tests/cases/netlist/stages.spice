* Two-stage buffer with a continued device line
.subckt case_buf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u
+ l=130.00n ng=1 m=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 m=1
.ends
* Pass gate whose input pin sits on the channel
.subckt case_pass Y A S VDD VSS
XN0 Y S A VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y S A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* NAND2 whose stack node is brought out as a port
.subckt case_tap Y T A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A T VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 T B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
* Inverter with a second inverter whose output drives nothing
.subckt case_dangling Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 spare A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 spare A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* Two inverters in a loop
.subckt case_loop Q D VDD VSS
XN0 Q nb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Q nb VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 nb Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 nb Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
