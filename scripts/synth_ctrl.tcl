set liberty $::env(LIBERTY)

# the gate modules of kq_ctrl are mapped one by one and flattened after, so the
# netlist keeps the two-cell paths into arm, assist and en
yosys read_slang --keep-hierarchy rtl/kq_ctrl.sv
yosys hierarchy -check -top kq_ctrl
yosys proc
yosys opt
yosys techmap
yosys opt
yosys abc -liberty $liberty
yosys flatten
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys stat -liberty $liberty
yosys write_json build/ctrl/kq_ctrl.json
yosys write_verilog -noattr build/ctrl/kq_ctrl.v
