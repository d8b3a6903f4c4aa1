* kq_ctrl and its stdcells, as a netlist of the corner holds them
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.SUBCKT kq_comp inp inn tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh vss
.ends
