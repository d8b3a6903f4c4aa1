* Library name: sg13g2_stdcell
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2
XP1 X net1 VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2
XP0 net1 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
.ends
* End of subcircuit definition.

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
* End of subcircuit definition.

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 net1 CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
XP0 net1 CLK VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1
.ends
* End of subcircuit definition.
