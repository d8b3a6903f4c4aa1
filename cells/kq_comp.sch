v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=tail}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pload}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=awake_h}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=assist_on_h}
C {ipin.sym} -400 -80 0 0 {name=p11 lab=assist_h}
C {opin.sym} -400 -60 0 0 {name=p7 lab=hit_h}
C {opin.sym} -400 -20 0 0 {name=p8 lab=hit_hb}
C {opin.sym} -400 0 0 0 {name=p12 lab=late_h}
C {opin.sym} -400 10 0 0 {name=p13 lab=late_hb}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vddh}
C {iopin.sym} -400 60 0 0 {name=p10 lab=vss}
T {preamp} -100 -420 0 0 0.2 0.2 {}
T {gain stage and restoring inverters} 600 -420 0 0 0.2 0.2 {}
T {clamp to above} 300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Minp l=0.6u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vddh}
T {9.6 um2 a side for 2 mV sigma, two fingers for the quad} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=Minn l=0.6u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l5 lab=preamp_out}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vddh}
T {9.6 um2 a side for 2 mV sigma, two fingers for the quad} 340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mdiode l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {short channel keeps the mirror pole fast} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mmirror l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=preamp_out}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {same as mdiode} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mgain l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=gain_out}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=preamp_out}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
T {matched to the mirror, 20 uA at balance} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=Mload l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=gain_out}
C {lab_pin.sym} 620 -330 0 1 {name=l22 lab=vddh}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=pload}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vddh}
T {20 uA set by kq_bias, off in sleep} 640 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=Mhold l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=preamp_out}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=awake_b}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
T {keeps the preamp output low in sleep} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mclamp_awake l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=gain_out}
C {lab_pin.sym} 620 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l31 lab=awake_b}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vss}
T {holds above until awake, sinks the 20 uA load} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=Mclamp_assist l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l33 lab=gain_out}
C {lab_pin.sym} 920 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=release_hold}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
T {holds above until one anode time constant after the assist} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPawake l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=awake_b}
C {lab_pin.sym} 1220 270 0 1 {name=l38 lab=vddh}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=awake_h}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vddh}
T {drives two small clamp gates} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MNawake l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l41 lab=awake_b}
C {lab_pin.sym} 1220 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l43 lab=awake_h}
C {lab_pin.sym} 1220 500 0 1 {name=l44 lab=vss}
T {drives two small clamp gates} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPhit l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l45 lab=hit_h}
C {lab_pin.sym} 920 -330 0 1 {name=l46 lab=vddh}
C {lab_pin.sym} 880 -300 0 0 {name=l47 lab=gain_out}
C {lab_pin.sym} 920 -300 0 1 {name=l48 lab=vddh}
T {small input load on gain_out, trip above mid rail} 940 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNhit l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=hit_h}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=gain_out}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vss}
T {small input load on gain_out, trip above mid rail} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPhitb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l53 lab=hit_hb}
C {lab_pin.sym} 1220 -330 0 1 {name=l54 lab=vddh}
C {lab_pin.sym} 1180 -300 0 0 {name=l55 lab=hit_h}
C {lab_pin.sym} 1220 -300 0 1 {name=l56 lab=vddh}
T {one shifter gate and wire} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNhitb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=hit_hb}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l59 lab=hit_h}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vss}
T {one shifter gate and wire} 1240 -70 0 0 0.2 0.2 {}
T {release timer} -100 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPassist_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l65 lab=assist_on_b}
C {lab_pin.sym} 20 670 0 1 {name=l66 lab=vddh}
C {lab_pin.sym} -20 700 0 0 {name=l67 lab=assist_on_h}
C {lab_pin.sym} 20 700 0 1 {name=l68 lab=vddh}
T {one gate of the run nand} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNassist_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 870 0 1 {name=l70 lab=assist_on_b}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=assist_on_h}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
T {one gate of the run nand} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MPrun1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l73 lab=hold_late}
C {lab_pin.sym} 320 670 0 1 {name=l74 lab=vddh}
C {lab_pin.sym} 280 700 0 0 {name=l75 lab=assist_run}
C {lab_pin.sym} 320 700 0 1 {name=l76 lab=vddh}
T {nand of assist_run, awake_h, release_b} 340 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 700 0 0 {name=MPrun2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 730 0 1 {name=l77 lab=hold_late}
C {lab_pin.sym} 470 670 0 1 {name=l78 lab=vddh}
C {lab_pin.sym} 430 700 0 0 {name=l79 lab=awake_h}
C {lab_pin.sym} 470 700 0 1 {name=l80 lab=vddh}
T {nand of assist_run, awake_h, release_b} 490 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MPrun3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 1 {name=l81 lab=hold_late}
C {lab_pin.sym} 620 670 0 1 {name=l82 lab=vddh}
C {lab_pin.sym} 580 700 0 0 {name=l83 lab=release_b}
C {lab_pin.sym} 620 700 0 1 {name=l84 lab=vddh}
T {nand of assist_run, awake_h, release_b} 640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=MNrun1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l85 lab=run_stack1}
C {lab_pin.sym} 320 870 0 1 {name=l86 lab=hold_late}
C {lab_pin.sym} 280 900 0 0 {name=l87 lab=assist_run}
C {lab_pin.sym} 320 900 0 1 {name=l88 lab=vss}
T {stack sized for a fast hold} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 900 0 0 {name=MNrun2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 930 0 1 {name=l89 lab=run_stack2}
C {lab_pin.sym} 470 870 0 1 {name=l90 lab=run_stack1}
C {lab_pin.sym} 430 900 0 0 {name=l91 lab=awake_h}
C {lab_pin.sym} 470 900 0 1 {name=l92 lab=vss}
T {stack sized for a fast hold} 490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNrun3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 620 870 0 1 {name=l94 lab=run_stack2}
C {lab_pin.sym} 580 900 0 0 {name=l95 lab=release_b}
C {lab_pin.sym} 620 900 0 1 {name=l96 lab=vss}
T {stack sized for a fast hold} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=Mlate_switch l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=l97 lab=late_source}
C {lab_pin.sym} 920 670 0 1 {name=l98 lab=vddh}
C {lab_pin.sym} 880 700 0 0 {name=l99 lab=hold_late}
C {lab_pin.sym} 920 700 0 1 {name=l100 lab=vddh}
T {no current while held} 940 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=Mlate_load l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l101 lab=late_ramp}
C {lab_pin.sym} 920 870 0 1 {name=l102 lab=late_source}
C {lab_pin.sym} 880 900 0 0 {name=l103 lab=pload}
C {lab_pin.sym} 920 900 0 1 {name=l104 lab=vddh}
T {same current as Mload} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=Mlate_reset l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 920 1070 0 1 {name=l106 lab=late_ramp}
C {lab_pin.sym} 880 1100 0 0 {name=l107 lab=hold_late}
C {lab_pin.sym} 920 1100 0 1 {name=l108 lab=vss}
T {as the gain_out clamps} 940 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1100 0 0 {name=Mlate_dummy l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1120 1070 0 1 {name=l110 lab=late_ramp}
C {lab_pin.sym} 1080 1100 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1120 1100 0 1 {name=l112 lab=vss}
T {drain of Mgain on the ramp, off} 1140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 700 0 0 {name=MPlate l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l113 lab=late_hb}
C {lab_pin.sym} 1320 670 0 1 {name=l114 lab=vddh}
C {lab_pin.sym} 1280 700 0 0 {name=l115 lab=late_ramp}
C {lab_pin.sym} 1320 700 0 1 {name=l116 lab=vddh}
T {as MPhit, same trip} 1340 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=MNlate l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1320 870 0 1 {name=l118 lab=late_hb}
C {lab_pin.sym} 1280 900 0 0 {name=l119 lab=late_ramp}
C {lab_pin.sym} 1320 900 0 1 {name=l120 lab=vss}
T {as MNhit, same trip} 1340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MPlate_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l121 lab=late_h}
C {lab_pin.sym} 1620 670 0 1 {name=l122 lab=vddh}
C {lab_pin.sym} 1580 700 0 0 {name=l123 lab=late_hb}
C {lab_pin.sym} 1620 700 0 1 {name=l124 lab=vddh}
T {one shifter gate and wire} 1640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNlate_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l126 lab=late_h}
C {lab_pin.sym} 1580 900 0 0 {name=l127 lab=late_hb}
C {lab_pin.sym} 1620 900 0 1 {name=l128 lab=vss}
T {one shifter gate and wire} 1640 830 0 0 0.2 0.2 {}
T {release delay} -100 1180 0 0 0.3 0.3 {}
T {an avalanche held down by the assist needs about 0.3 ns to lift the anode past vth, so the clamp lets go that much after the assist} -100 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPrelease_hold l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l129 lab=release_hold}
C {lab_pin.sym} 20 1270 0 1 {name=l130 lab=vddh}
C {lab_pin.sym} -20 1300 0 0 {name=l131 lab=assist_on_b}
C {lab_pin.sym} 20 1300 0 1 {name=l132 lab=vddh}
T {clamps at once as the assist starts} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MNrelease_hold l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 1470 0 1 {name=l134 lab=release_hold}
C {lab_pin.sym} -20 1500 0 0 {name=l135 lab=assist_on_b}
C {lab_pin.sym} 20 1500 0 1 {name=l136 lab=vss}
T {long channel, slow release edge} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=MPrelease_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l137 lab=release_b}
C {lab_pin.sym} 320 1270 0 1 {name=l138 lab=vddh}
C {lab_pin.sym} 280 1300 0 0 {name=l139 lab=release_hold}
C {lab_pin.sym} 320 1300 0 1 {name=l140 lab=vddh}
T {one gate of the run nand} 340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MNrelease_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 320 1470 0 1 {name=l142 lab=release_b}
C {lab_pin.sym} 280 1500 0 0 {name=l143 lab=release_hold}
C {lab_pin.sym} 320 1500 0 1 {name=l144 lab=vss}
T {one gate of the run nand} 340 1430 0 0 0.2 0.2 {}
T {run delay} 600 1180 0 0 0.3 0.3 {}
T {release_b still reads released at a re-arm until the assist is on, so the nand takes assist_h with a slow rise and a fast fall} 600 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MPrun_delay_b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l145 lab=assist_slow_b}
C {lab_pin.sym} 620 1270 0 1 {name=l146 lab=vddh}
C {lab_pin.sym} 580 1300 0 0 {name=l147 lab=assist_h}
C {lab_pin.sym} 620 1300 0 1 {name=l148 lab=vddh}
T {fast rise of assist_slow_b} 640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNrun_delay_b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 620 1470 0 1 {name=l150 lab=assist_slow_b}
C {lab_pin.sym} 580 1500 0 0 {name=l151 lab=assist_h}
C {lab_pin.sym} 620 1500 0 1 {name=l152 lab=vss}
T {one small gate} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MPrun_delay l=2.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l153 lab=assist_run}
C {lab_pin.sym} 920 1270 0 1 {name=l154 lab=vddh}
C {lab_pin.sym} 880 1300 0 0 {name=l155 lab=assist_slow_b}
C {lab_pin.sym} 920 1300 0 1 {name=l156 lab=vddh}
T {weak and long, assist_run rises after release_b has fallen} 940 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MNrun_delay l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 920 1470 0 1 {name=l158 lab=assist_run}
C {lab_pin.sym} 880 1500 0 0 {name=l159 lab=assist_slow_b}
C {lab_pin.sym} 920 1500 0 1 {name=l160 lab=vss}
T {stops the timer at once when the assist ends} 940 1430 0 0 0.2 0.2 {}
