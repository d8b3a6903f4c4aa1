channel with a comparator beside it
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice
.include ../cells/kq_channel.spice
.include spad.sp
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib

vvdd vdd 0 {vdd}
xdrive gate gate_source vdd 0 sg13g2_buf_2
xload load_n load vdd 0 sg13g2_inv_1
xflop q qn stop d vdd vdd 0 SG13G2_DFRBP_1
* sg13g2_nor2_1 named in a comment only
.tran 10p 20n
.control
run
.endc
.end
