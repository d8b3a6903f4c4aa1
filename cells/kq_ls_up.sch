v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vddh}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {drives the wide set nmos} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=latch_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {only 0.25 V overdrive at ss_cold} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=latch}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {only 0.25 V overdrive at ss_cold} 940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=latch_n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=latch}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vddh}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vddh}
T {weak enough to lose to M3 at ss_cold} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=latch}
C {lab_pin.sym} -20 320 0 0 {name=l22 lab=latch_n}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vddh}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vddh}
T {weak enough to lose to M4 at ss_cold} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 0 {name=l25 lab=latch_n}
C {lab_pin.sym} 280 320 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=vddh}
C {lab_pin.sym} 320 320 0 0 {name=l28 lab=vddh}
T {sets out low without vdd, about 3 uA while out is high} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=M8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l29 lab=latch}
C {lab_pin.sym} 580 320 0 0 {name=l30 lab=latch_n}
C {lab_pin.sym} 620 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l32 lab=vss}
T {holds latch low without vdd} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 320 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 350 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 880 320 0 0 {name=l34 lab=latch}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=vddh}
C {lab_pin.sym} 920 320 0 0 {name=l36 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=out_n}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=latch}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M9 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=out_n}
C {lab_pin.sym} 20 610 0 0 {name=l43 lab=vddh}
C {lab_pin.sym} 20 640 0 0 {name=l44 lab=vddh}
T {about 30 fF of driver gates} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l45 lab=out}
C {lab_pin.sym} 280 640 0 0 {name=l46 lab=out_n}
C {lab_pin.sym} 320 670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l48 lab=vss}
