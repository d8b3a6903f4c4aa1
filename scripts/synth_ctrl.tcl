set liberty $::env(LIBERTY)

yosys read_slang rtl/kq_ctrl.sv
yosys hierarchy -check -top kq_ctrl
yosys proc
yosys flatten
yosys opt
yosys techmap
yosys opt
yosys abc -liberty $liberty
yosys opt_clean
yosys insbuf -buf sg13g2_buf_1 A X
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys stat -liberty $liberty
yosys write_json build/ctrl/kq_ctrl.json
yosys write_verilog -noattr build/ctrl/kq_ctrl.v
