v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=anode}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=sense_low}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=arm_h}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=assist_h}
C {opin.sym} -400 -140 0 0 {name=p5 lab=assist_on_h}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vddh}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {switch devices} -200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -450 0 0 {name=Mquench l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -450 0 0 {name=l1 lab=quench_gate}
C {lab_pin.sym} -180 -420 0 0 {name=l2 lab=anode}
C {lab_pin.sym} -180 -480 0 0 {name=l3 lab=vddh}
C {lab_pin.sym} -180 -450 0 0 {name=l4 lab=vddh}
T {lifts 2.65 pF by 2.4 V in 1 ns} -160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=Marm l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l5 lab=arm_gate}
C {lab_pin.sym} -180 -330 0 0 {name=l6 lab=sense_low}
C {lab_pin.sym} -180 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=vss}
T {under 60 Ohm at ss_hot} -160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -150 0 0 {name=Massist l=0.45u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -150 0 0 {name=l9 lab=assist_gate}
C {lab_pin.sym} -180 -180 0 0 {name=l10 lab=anode}
C {lab_pin.sym} -180 -120 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 -150 0 0 {name=l12 lab=vss}
T {30 mA saturation at tt} -160 -170 0 0 0.2 0.2 {}
T {input buffers} 200 -1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -960 0 0 {name=MParm_input l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -960 0 0 {name=l15 lab=arm_h}
C {lab_pin.sym} 220 -930 0 0 {name=l16 lab=arm_b}
C {lab_pin.sym} 220 -990 0 0 {name=l17 lab=vddh}
C {lab_pin.sym} 220 -960 0 0 {name=l18 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -840 0 0 {name=MNarm_input l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -840 0 0 {name=l19 lab=arm_h}
C {lab_pin.sym} 220 -870 0 0 {name=l20 lab=arm_b}
C {lab_pin.sym} 220 -810 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 -840 0 0 {name=l22 lab=vss}
T {light load on the shifter} 240 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -960 0 0 {name=MParm_buffer l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -960 0 0 {name=l23 lab=arm_b}
C {lab_pin.sym} 420 -930 0 0 {name=l24 lab=arm_buffered}
C {lab_pin.sym} 420 -990 0 0 {name=l25 lab=vddh}
C {lab_pin.sym} 420 -960 0 0 {name=l26 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -840 0 0 {name=MNarm_buffer l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -840 0 0 {name=l27 lab=arm_b}
C {lab_pin.sym} 420 -870 0 0 {name=l28 lab=arm_buffered}
C {lab_pin.sym} 420 -810 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 -840 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -960 0 0 {name=MPassist_input l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 630 -960 0 0 {name=l31 lab=assist_h}
C {lab_pin.sym} 670 -930 0 0 {name=l32 lab=assist_b}
C {lab_pin.sym} 670 -990 0 0 {name=l33 lab=vddh}
C {lab_pin.sym} 670 -960 0 0 {name=l34 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -840 0 0 {name=MNassist_input l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -840 0 0 {name=l35 lab=assist_h}
C {lab_pin.sym} 670 -870 0 0 {name=l36 lab=assist_b}
C {lab_pin.sym} 670 -810 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 670 -840 0 0 {name=l38 lab=vss}
T {quench gate drive} 200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -510 0 0 {name=MPquench_nor1 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -510 0 0 {name=l39 lab=arm_buffered}
C {lab_pin.sym} 220 -480 0 0 {name=l40 lab=nor_stack1}
C {lab_pin.sym} 220 -540 0 0 {name=l41 lab=vddh}
C {lab_pin.sym} 220 -510 0 0 {name=l42 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -410 0 0 {name=MPquench_nor2 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -410 0 0 {name=l43 lab=assist_gate}
C {lab_pin.sym} 220 -380 0 0 {name=l44 lab=nor_stack2}
C {lab_pin.sym} 220 -440 0 0 {name=l45 lab=nor_stack1}
C {lab_pin.sym} 220 -410 0 0 {name=l46 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -310 0 0 {name=MPquench_nor3 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -310 0 0 {name=l47 lab=arm_gate}
C {lab_pin.sym} 220 -280 0 0 {name=l48 lab=quench_gate_b}
C {lab_pin.sym} 220 -340 0 0 {name=l49 lab=nor_stack2}
C {lab_pin.sym} 220 -310 0 0 {name=l50 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -210 0 0 {name=MNquench_nor1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -210 0 0 {name=l51 lab=arm_h}
C {lab_pin.sym} 340 -240 0 0 {name=l52 lab=quench_gate_b}
C {lab_pin.sym} 340 -180 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 340 -210 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -210 0 0 {name=MNquench_nor2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l55 lab=assist_gate}
C {lab_pin.sym} 460 -240 0 0 {name=l56 lab=quench_gate_b}
C {lab_pin.sym} 460 -180 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 460 -210 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -210 0 0 {name=MNquench_nor3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -210 0 0 {name=l59 lab=arm_gate}
C {lab_pin.sym} 580 -240 0 0 {name=l60 lab=quench_gate_b}
C {lab_pin.sym} 580 -180 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 580 -210 0 0 {name=l62 lab=vss}
T {three in series, low trip} 240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -510 0 0 {name=MPquench_driver l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -510 0 0 {name=l63 lab=quench_gate_b}
C {lab_pin.sym} 770 -480 0 0 {name=l64 lab=quench_gate}
C {lab_pin.sym} 770 -540 0 0 {name=l65 lab=vddh}
C {lab_pin.sym} 770 -510 0 0 {name=l66 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -390 0 0 {name=MNquench_driver l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -390 0 0 {name=l67 lab=quench_gate_b}
C {lab_pin.sym} 770 -420 0 0 {name=l68 lab=quench_gate}
C {lab_pin.sym} 770 -360 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 770 -390 0 0 {name=l70 lab=vss}
T {arm gate drive} 200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MParm_nand1 l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l73 lab=arm_buffered}
C {lab_pin.sym} 220 -30 0 0 {name=l74 lab=arm_gate_b}
C {lab_pin.sym} 220 -90 0 0 {name=l75 lab=vddh}
C {lab_pin.sym} 220 -60 0 0 {name=l76 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -60 0 0 {name=MParm_nand2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l77 lab=quench_gate}
C {lab_pin.sym} 340 -30 0 0 {name=l78 lab=arm_gate_b}
C {lab_pin.sym} 340 -90 0 0 {name=l79 lab=vddh}
C {lab_pin.sym} 340 -60 0 0 {name=l80 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=MNarm_nand1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 140 0 0 {name=l81 lab=arm_buffered}
C {lab_pin.sym} 220 110 0 0 {name=l82 lab=arm_stack}
C {lab_pin.sym} 220 170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 140 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MNarm_nand2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l85 lab=quench_gate}
C {lab_pin.sym} 220 30 0 0 {name=l86 lab=arm_gate_b}
C {lab_pin.sym} 220 90 0 0 {name=l87 lab=arm_stack}
C {lab_pin.sym} 220 60 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -60 0 0 {name=MParm_driver l=0.4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -60 0 0 {name=l89 lab=arm_gate_b}
C {lab_pin.sym} 770 -30 0 0 {name=l90 lab=arm_gate}
C {lab_pin.sym} 770 -90 0 0 {name=l91 lab=vddh}
C {lab_pin.sym} 770 -60 0 0 {name=l92 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 60 0 0 {name=MNarm_driver l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 60 0 0 {name=l93 lab=arm_gate_b}
C {lab_pin.sym} 770 30 0 0 {name=l94 lab=arm_gate}
C {lab_pin.sym} 770 90 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 770 60 0 0 {name=l96 lab=vss}
T {assist one-shot} 200 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 390 0 0 {name=MPpulse1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 390 0 0 {name=l99 lab=assist_b}
C {lab_pin.sym} -80 420 0 0 {name=l100 lab=pulse_stack}
C {lab_pin.sym} -80 360 0 0 {name=l101 lab=vddh}
C {lab_pin.sym} -80 390 0 0 {name=l102 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 490 0 0 {name=MPpulse2 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 490 0 0 {name=l103 lab=assist_late}
C {lab_pin.sym} -80 520 0 0 {name=l104 lab=assist_pulse}
C {lab_pin.sym} -80 460 0 0 {name=l105 lab=pulse_stack}
C {lab_pin.sym} -80 490 0 0 {name=l106 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 610 0 0 {name=MNpulse1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 610 0 0 {name=l107 lab=assist_b}
C {lab_pin.sym} -80 580 0 0 {name=l108 lab=assist_pulse}
C {lab_pin.sym} -80 640 0 0 {name=l109 lab=vss}
C {lab_pin.sym} -80 610 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 610 0 0 {name=MNpulse2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l111 lab=assist_late}
C {lab_pin.sym} 40 580 0 0 {name=l112 lab=assist_pulse}
C {lab_pin.sym} 40 640 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 40 610 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 390 0 0 {name=MPassist_nand1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 390 0 0 {name=l115 lab=assist_pulse}
C {lab_pin.sym} 220 420 0 0 {name=l116 lab=assist_gate_b}
C {lab_pin.sym} 220 360 0 0 {name=l117 lab=vddh}
C {lab_pin.sym} 220 390 0 0 {name=l118 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 390 0 0 {name=MPassist_nand2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 390 0 0 {name=l119 lab=quench_gate}
C {lab_pin.sym} 340 420 0 0 {name=l120 lab=assist_gate_b}
C {lab_pin.sym} 340 360 0 0 {name=l121 lab=vddh}
C {lab_pin.sym} 340 390 0 0 {name=l122 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 590 0 0 {name=MNassist_nand1 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 590 0 0 {name=l123 lab=assist_pulse}
C {lab_pin.sym} 220 560 0 0 {name=l124 lab=assist_stack}
C {lab_pin.sym} 220 620 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 220 590 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 510 0 0 {name=MNassist_nand2 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 510 0 0 {name=l127 lab=quench_gate}
C {lab_pin.sym} 220 480 0 0 {name=l128 lab=assist_gate_b}
C {lab_pin.sym} 220 540 0 0 {name=l129 lab=assist_stack}
C {lab_pin.sym} 220 510 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 390 0 0 {name=MPassist_driver l=0.4u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 390 0 0 {name=l131 lab=assist_gate_b}
C {lab_pin.sym} 770 420 0 0 {name=l132 lab=assist_gate}
C {lab_pin.sym} 770 360 0 0 {name=l133 lab=vddh}
C {lab_pin.sym} 770 390 0 0 {name=l134 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 510 0 0 {name=MNassist_driver l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 510 0 0 {name=l135 lab=assist_gate_b}
C {lab_pin.sym} 770 480 0 0 {name=l136 lab=assist_gate}
C {lab_pin.sym} 770 540 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 770 510 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 690 0 0 {name=MPassist_on l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 690 0 0 {name=l141 lab=assist_gate_b}
C {lab_pin.sym} 770 720 0 0 {name=l142 lab=assist_on_h}
C {lab_pin.sym} 770 660 0 0 {name=l143 lab=vddh}
C {lab_pin.sym} 770 690 0 0 {name=l144 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 810 0 0 {name=MNassist_on l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 810 0 0 {name=l145 lab=assist_gate_b}
C {lab_pin.sym} 770 780 0 0 {name=l146 lab=assist_on_h}
C {lab_pin.sym} 770 840 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 770 810 0 0 {name=l148 lab=vss}
T {one small clamp gate} 790 740 0 0 0.2 0.2 {}
T {pulse width delay} 200 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=MPdelay_stage1 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1040 0 0 {name=l149 lab=assist_b}
C {lab_pin.sym} 220 1070 0 0 {name=l150 lab=delay1}
C {lab_pin.sym} 220 1010 0 0 {name=l151 lab=vddh}
C {lab_pin.sym} 220 1040 0 0 {name=l152 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1160 0 0 {name=MNdelay_stage1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1160 0 0 {name=l153 lab=assist_b}
C {lab_pin.sym} 220 1130 0 0 {name=l154 lab=delay1}
C {lab_pin.sym} 220 1190 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 220 1160 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 1040 0 0 {name=MPdelay_stage2 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 330 1040 0 0 {name=l157 lab=delay1}
C {lab_pin.sym} 370 1070 0 0 {name=l158 lab=delay2}
C {lab_pin.sym} 370 1010 0 0 {name=l159 lab=vddh}
C {lab_pin.sym} 370 1040 0 0 {name=l160 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 1160 0 0 {name=MNdelay_stage2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 330 1160 0 0 {name=l161 lab=delay1}
C {lab_pin.sym} 370 1130 0 0 {name=l162 lab=delay2}
C {lab_pin.sym} 370 1190 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 370 1160 0 0 {name=l164 lab=vss}
T {long channels set the width} 390 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=MPdelay_stage3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1040 0 0 {name=l165 lab=delay2}
C {lab_pin.sym} 620 1070 0 0 {name=l166 lab=assist_late}
C {lab_pin.sym} 620 1010 0 0 {name=l167 lab=vddh}
C {lab_pin.sym} 620 1040 0 0 {name=l168 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1160 0 0 {name=MNdelay_stage3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1160 0 0 {name=l169 lab=delay2}
C {lab_pin.sym} 620 1130 0 0 {name=l170 lab=assist_late}
C {lab_pin.sym} 620 1190 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 620 1160 0 0 {name=l172 lab=vss}
