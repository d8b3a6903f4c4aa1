v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inb}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=latch_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {full vddh gate drive, drain at vdd only} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=latch}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=latch_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=latch}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {loses to M1 at ff_hot} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=latch}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=latch_n}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=latch_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {three stdcell inputs and wire} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=out}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vss}
