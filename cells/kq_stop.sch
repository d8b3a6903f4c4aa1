v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=set_n}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=done_hold}
C {opin.sym} -400 -180 0 0 {name=p4 lab=stop}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {reset inputs} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPrst_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=rst_b}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {light load on rst} 40 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MNrst_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l6 lab=rst_b}
C {lab_pin.sym} -20 -350 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=vss}
T {light load on rst} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPdone_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l9 lab=done_b}
C {lab_pin.sym} 320 -530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l11 lab=done_hold}
C {lab_pin.sym} 320 -500 0 1 {name=l12 lab=vdd}
T {light load on done_hold} 340 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MNdone_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -320 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 -380 0 1 {name=l14 lab=done_b}
C {lab_pin.sym} 280 -350 0 0 {name=l15 lab=done_hold}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=vss}
T {light load on done_hold} 340 -420 0 0 0.2 0.2 {}
T {nand latch, set through one pmos} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPset l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=latch}
C {lab_pin.sym} 20 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=set_n}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vdd}
T {fast set edge into the filter} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MPhold l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -70 0 1 {name=l21 lab=latch}
C {lab_pin.sym} 170 -130 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 130 -100 0 0 {name=l23 lab=latch_b}
C {lab_pin.sym} 170 -100 0 1 {name=l24 lab=vdd}
T {loop gain for a short hang} 190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=set_stack}
C {lab_pin.sym} 20 70 0 1 {name=l26 lab=latch}
C {lab_pin.sym} -20 100 0 0 {name=l27 lab=set_n}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
T {nand of set_n and latch_b} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNhold l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l30 lab=set_stack}
C {lab_pin.sym} -20 250 0 0 {name=l31 lab=latch_b}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=vss}
T {nand of set_n and latch_b} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPloop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l33 lab=latch_b}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l35 lab=latch}
C {lab_pin.sym} 620 -100 0 1 {name=l36 lab=vdd}
T {nand of latch, rst_b and done_b} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=MPclear l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 1 {name=l37 lab=latch_b}
C {lab_pin.sym} 770 -130 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 730 -100 0 0 {name=l39 lab=rst_b}
C {lab_pin.sym} 770 -100 0 1 {name=l40 lab=vdd}
T {rst wins over set} 790 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPdone l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l41 lab=latch_b}
C {lab_pin.sym} 920 -130 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l43 lab=done_b}
C {lab_pin.sym} 920 -100 0 1 {name=l44 lab=vdd}
T {end of hold-off clears} 940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNloop l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l45 lab=clear_stack1}
C {lab_pin.sym} 620 70 0 1 {name=l46 lab=latch_b}
C {lab_pin.sym} 580 100 0 0 {name=l47 lab=latch}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
T {stack of three, widened} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNclear l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l49 lab=clear_stack2}
C {lab_pin.sym} 620 220 0 1 {name=l50 lab=clear_stack1}
C {lab_pin.sym} 580 250 0 0 {name=l51 lab=rst_b}
C {lab_pin.sym} 620 250 0 1 {name=l52 lab=vss}
T {stack of three, widened} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNdone l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=l54 lab=clear_stack2}
C {lab_pin.sym} 580 400 0 0 {name=l55 lab=done_b}
C {lab_pin.sym} 620 400 0 1 {name=l56 lab=vss}
T {stack of three, widened} 640 330 0 0 0.2 0.2 {}
T {metastability filter} 1200 -420 0 0 0.3 0.3 {}
T {passes latch only once it lies a threshold above latch_b, so a hanging loop leaves the port low} 1200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPfilter l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l57 lab=filtered}
C {lab_pin.sym} 1220 -330 0 1 {name=l58 lab=latch}
C {lab_pin.sym} 1180 -300 0 0 {name=l59 lab=latch_b}
C {lab_pin.sym} 1220 -300 0 1 {name=l60 lab=vdd}
T {source on latch, gate on latch_b} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNfilter l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 270 0 1 {name=l62 lab=filtered}
C {lab_pin.sym} 1180 300 0 0 {name=l63 lab=latch_b}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=vss}
T {holds the output low while the loop hangs} 1240 230 0 0 0.2 0.2 {}
T {port driver} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPdrive1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l65 lab=stop_b}
C {lab_pin.sym} 1520 -330 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l67 lab=filtered}
C {lab_pin.sym} 1520 -300 0 1 {name=l68 lab=vdd}
T {small load on the filter} 1540 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNdrive1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1520 270 0 1 {name=l70 lab=stop_b}
C {lab_pin.sym} 1480 300 0 0 {name=l71 lab=filtered}
C {lab_pin.sym} 1520 300 0 1 {name=l72 lab=vss}
T {small load on the filter} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPdrive2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l73 lab=stop}
C {lab_pin.sym} 1820 -330 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l75 lab=stop_b}
C {lab_pin.sym} 1820 -300 0 1 {name=l76 lab=vdd}
T {flop clock pin, 20 fF and the controller} 1840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNdrive2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1820 270 0 1 {name=l78 lab=stop}
C {lab_pin.sym} 1780 300 0 0 {name=l79 lab=stop_b}
C {lab_pin.sym} 1820 300 0 1 {name=l80 lab=vss}
T {flop clock pin, 20 fF and the controller} 1840 230 0 0 0.2 0.2 {}
