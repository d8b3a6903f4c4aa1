v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en_h}
C {opin.sym} -400 80 0 0 {name=p3 lab=tail}
C {opin.sym} -400 120 0 0 {name=p4 lab=pload}
C {opin.sym} -400 160 0 0 {name=p5 lab=ihold1}
C {opin.sym} -400 200 0 0 {name=p6 lab=ihold2}
C {opin.sym} -400 240 0 0 {name=p7 lab=awake_h}
C {opin.sym} -400 280 0 0 {name=p8 lab=awake_hb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vddh}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {reference} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mref_mirror l=0.5u w=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddh}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ref_mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=mirror_gate}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddh}
T {five 0.4 um fingers at 2 uA, the finger of every mirror} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mref_cascode l=0.5u w=2u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ref_mid}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=mirror_gate}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddh}
T {same fingers as Mref_mirror so drains match} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rref w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=mirror_gate}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=ibias}
T {0.46 V at 10 uA puts the cascode gate below the mirror gate} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cmirror model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=mirror_gate}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vddh}
T {holds the mirror gate as the tail switches} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Ccascode model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=vddh}
T {holds the cascode gate as the tail switches} 1640 -80 0 0 0.2 0.2 {}
T {enable} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Men_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=vddh}
C {lab_pin.sym} 20 430 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=en_h}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vddh}
T {drives the switch gates in about 50 ps} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=Men_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 420 430 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l21 lab=en_h}
C {lab_pin.sym} 420 400 0 0 {name=l22 lab=vss}
T {light load on kq_ls_up} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=Mdelay_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l23 lab=vddh}
C {lab_pin.sym} 820 430 0 0 {name=l24 lab=en_delayed}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 820 400 0 0 {name=l26 lab=vddh}
T {cancel edge lines up with the switch edge} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Mdelay_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l27 lab=en_delayed}
C {lab_pin.sym} 1220 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1220 400 0 0 {name=l30 lab=vss}
T {cancel edge lines up with the switch edge} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mcancel_mirror l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l31 lab=en_delayed}
C {lab_pin.sym} 1620 430 0 0 {name=l32 lab=en_delayed}
C {lab_pin.sym} 1580 400 0 0 {name=l33 lab=mirror_gate}
C {lab_pin.sym} 1620 400 0 0 {name=l34 lab=vddh}
T {returns the turn-on charge of Mtail_mirror and of its drawn wiring} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=Mcancel_cascode l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l35 lab=en_delayed}
C {lab_pin.sym} 2020 430 0 0 {name=l36 lab=en_delayed}
C {lab_pin.sym} 1980 400 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 2020 400 0 0 {name=l38 lab=vddh}
T {returns the turn-on charge of Mtail_cascode and of its drawn wiring} 2040 320 0 0 0.2 0.2 {}
T {tail} 0 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mtail_mirror l=0.5u w=8u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l39 lab=vddh}
C {lab_pin.sym} 20 830 0 0 {name=l40 lab=tail_mid}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=mirror_gate}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vddh}
T {40 uA at ratio 4, 20 fingers} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=Mtail_cascode l=0.5u w=8u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l43 lab=tail_mid}
C {lab_pin.sym} 420 830 0 0 {name=l44 lab=tail_drain}
C {lab_pin.sym} 380 800 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 420 800 0 0 {name=l46 lab=vddh}
T {keeps the mirror drain at the reference drain} 440 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=Mtail_switch l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l47 lab=tail_drain}
C {lab_pin.sym} 820 830 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 780 800 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 820 800 0 0 {name=l50 lab=vddh}
T {under 0.1 V at 40 uA, gate to vss when on} 840 720 0 0 0.2 0.2 {}
T {replica and sink bias} 0 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mreplica_mirror l=0.5u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l53 lab=vddh}
C {lab_pin.sym} 20 1230 0 0 {name=l54 lab=replica_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l55 lab=mirror_gate}
C {lab_pin.sym} 20 1200 0 0 {name=l56 lab=vddh}
T {4 uA replica of the tail} 40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=Mreplica_cascode l=0.5u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l57 lab=replica_mid}
C {lab_pin.sym} 420 1230 0 0 {name=l58 lab=replica_drain}
C {lab_pin.sym} 380 1200 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 420 1200 0 0 {name=l60 lab=vddh}
T {cascoded like the tail} 440 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=Mreplica_switch l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l61 lab=replica_drain}
C {lab_pin.sym} 820 1230 0 0 {name=l62 lab=sink_cascode}
C {lab_pin.sym} 780 1200 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 820 1200 0 0 {name=l64 lab=vddh}
T {switched like the tail} 840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=Mlevel l=0.5u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l65 lab=sink_cascode}
C {lab_pin.sym} 1220 1230 0 0 {name=l66 lab=sink_gate}
C {lab_pin.sym} 1180 1200 0 0 {name=l67 lab=sink_cascode}
C {lab_pin.sym} 1220 1200 0 0 {name=l68 lab=vss}
T {one vgs above the sink gate, density of Mpload_cascode} 1240 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=Mdiode l=0.5u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l69 lab=sink_gate}
C {lab_pin.sym} 1620 1230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l71 lab=sink_gate}
C {lab_pin.sym} 1620 1200 0 0 {name=l72 lab=vss}
T {two fingers at 2 uA, the nmos unit} 1640 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=Mgate_reset l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l73 lab=sink_gate}
C {lab_pin.sym} 2020 1230 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l75 lab=en_b}
C {lab_pin.sym} 2020 1200 0 0 {name=l76 lab=vss}
T {sinks off in sleep} 2040 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=Mcascode_reset l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l77 lab=sink_cascode}
C {lab_pin.sym} 2420 1230 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l79 lab=en_b}
C {lab_pin.sym} 2420 1200 0 0 {name=l80 lab=vss}
T {no floating node in sleep} 2440 1120 0 0 0.2 0.2 {}
T {wake-up boost} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mboost_switch l=0.7u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l83 lab=vddh}
C {lab_pin.sym} 20 1630 0 0 {name=l84 lab=boost_drain}
C {lab_pin.sym} -20 1600 0 0 {name=l85 lab=en_b}
C {lab_pin.sym} 20 1600 0 0 {name=l86 lab=vddh}
T {charges the sink gate, 1.2 um for awake_h under 1.9 ns at ss_hot} 40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=Mboost_pass l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l87 lab=boost_drain}
C {lab_pin.sym} 420 1630 0 0 {name=l88 lab=sink_gate}
C {lab_pin.sym} 380 1600 0 0 {name=l89 lab=compare}
C {lab_pin.sym} 420 1600 0 0 {name=l90 lab=vss}
T {follower as wide as its switch, the boost fades as the comparator node falls} 440 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=Mlift_switch l=0.7u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l91 lab=vddh}
C {lab_pin.sym} 820 1630 0 0 {name=l92 lab=lift_drain}
C {lab_pin.sym} 780 1600 0 0 {name=l93 lab=en_b}
C {lab_pin.sym} 820 1600 0 0 {name=l94 lab=vddh}
T {charges the cascode gate with the sink gate} 840 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=Mlift_stop l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l95 lab=lift_drain}
C {lab_pin.sym} 1220 1630 0 0 {name=l96 lab=sink_cascode}
C {lab_pin.sym} 1180 1600 0 0 {name=l97 lab=settled}
C {lab_pin.sym} 1220 1600 0 0 {name=l98 lab=vddh}
T {off once settled} 1240 1520 0 0 0.2 0.2 {}
T {stage-2 load bias} 0 1850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=Mpload_diode l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l99 lab=vddh}
C {lab_pin.sym} 20 2030 0 0 {name=l100 lab=pload}
C {lab_pin.sym} -20 2000 0 0 {name=l101 lab=pload}
C {lab_pin.sym} 20 2000 0 0 {name=l102 lab=vddh}
T {identical to the stage-2 load} 40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=Mpload_pullup l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l103 lab=vddh}
C {lab_pin.sym} 420 2030 0 0 {name=l104 lab=pload}
C {lab_pin.sym} 380 2000 0 0 {name=l105 lab=en_h}
C {lab_pin.sym} 420 2000 0 0 {name=l106 lab=vddh}
T {stage-2 load off in sleep} 440 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=Mpload_cascode l=0.5u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l107 lab=pload}
C {lab_pin.sym} 820 2030 0 0 {name=l108 lab=pload_mid}
C {lab_pin.sym} 780 2000 0 0 {name=l109 lab=sink_cascode}
C {lab_pin.sym} 820 2000 0 0 {name=l110 lab=vss}
T {holds the sink drain at the diode voltage} 840 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=Mpload_sink l=0.5u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l111 lab=pload_mid}
C {lab_pin.sym} 1220 2030 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l113 lab=sink_gate}
C {lab_pin.sym} 1220 2000 0 0 {name=l114 lab=vss}
T {20 uA, ten nmos units} 1240 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=Mpload_reset l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l115 lab=pload_mid}
C {lab_pin.sym} 1620 2030 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l117 lab=en_b}
C {lab_pin.sym} 1620 2000 0 0 {name=l118 lab=vss}
T {no floating node in sleep} 1640 1920 0 0 0.2 0.2 {}
T {hold-off sinks} 0 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=Mhold1 l=0.6u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l121 lab=ihold1}
C {lab_pin.sym} 20 2430 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l123 lab=sink_gate}
C {lab_pin.sym} 20 2400 0 0 {name=l124 lab=vss}
T {2 uA into 0.4 V to 0.75 V, length for least corner spread} 40 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=Mhold2 l=0.6u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l125 lab=ihold2}
C {lab_pin.sym} 420 2430 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l127 lab=sink_gate}
C {lab_pin.sym} 420 2400 0 0 {name=l128 lab=vss}
T {2 uA into 0.4 V to 0.75 V, length for least corner spread} 440 2320 0 0 0.2 0.2 {}
T {current comparator} 0 2650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=Mcompare_mirror l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l129 lab=vddh}
C {lab_pin.sym} 20 2830 0 0 {name=l130 lab=compare_mid}
C {lab_pin.sym} -20 2800 0 0 {name=l131 lab=mirror_gate}
C {lab_pin.sym} 20 2800 0 0 {name=l132 lab=vddh}
T {2 uA threshold} 40 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2800 0 0 {name=Mcompare_switch l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l133 lab=compare_mid}
C {lab_pin.sym} 420 2830 0 0 {name=l134 lab=compare_drain}
C {lab_pin.sym} 380 2800 0 0 {name=l135 lab=en_b}
C {lab_pin.sym} 420 2800 0 0 {name=l136 lab=vddh}
T {switched like the tail} 440 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2800 0 0 {name=Mcompare_stop l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l137 lab=compare_drain}
C {lab_pin.sym} 820 2830 0 0 {name=l138 lab=compare}
C {lab_pin.sym} 780 2800 0 0 {name=l139 lab=settled}
C {lab_pin.sym} 820 2800 0 0 {name=l140 lab=vddh}
T {no static current once settled} 840 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2800 0 0 {name=Mcompare_sink l=0.5u w=1.5u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l141 lab=compare}
C {lab_pin.sym} 1220 2830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l143 lab=sink_gate}
C {lab_pin.sym} 1220 2800 0 0 {name=l144 lab=vss}
T {three units, trips at a third of the settled current} 1240 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2800 0 0 {name=Mcompare_reset l=0.4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l145 lab=vddh}
C {lab_pin.sym} 1620 2830 0 0 {name=l146 lab=compare}
C {lab_pin.sym} 1580 2800 0 0 {name=l147 lab=en_h}
C {lab_pin.sym} 1620 2800 0 0 {name=l148 lab=vddh}
T {overrides Mcompare_latch as en_h falls} 1640 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2800 0 0 {name=Mcompare_latch l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l149 lab=compare}
C {lab_pin.sym} 2020 2830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1980 2800 0 0 {name=l151 lab=settled}
C {lab_pin.sym} 2020 2800 0 0 {name=l152 lab=vss}
T {weak, holds the node low once tripped} 2040 2720 0 0 0.2 0.2 {}
T {awake outputs} 0 3050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=Msettled_p l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l155 lab=vddh}
C {lab_pin.sym} 20 3230 0 0 {name=l156 lab=settled}
C {lab_pin.sym} -20 3200 0 0 {name=l157 lab=compare}
C {lab_pin.sym} 20 3200 0 0 {name=l158 lab=vddh}
T {1.2 um for a high threshold, which sees the trip early enough for awake_h at ss_hot} 40 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3200 0 0 {name=Msettled_n l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l159 lab=settled}
C {lab_pin.sym} 420 3230 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 380 3200 0 0 {name=l161 lab=compare}
C {lab_pin.sym} 420 3200 0 0 {name=l162 lab=vss}
T {small load on the comparator node, high threshold} 440 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3200 0 0 {name=Msettled_b_p l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l163 lab=vddh}
C {lab_pin.sym} 820 3230 0 0 {name=l164 lab=settled_b}
C {lab_pin.sym} 780 3200 0 0 {name=l165 lab=settled}
C {lab_pin.sym} 820 3200 0 0 {name=l166 lab=vddh}
T {taper toward the outputs} 840 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3200 0 0 {name=Msettled_b_n l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l167 lab=settled_b}
C {lab_pin.sym} 1220 3230 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l169 lab=settled}
C {lab_pin.sym} 1220 3200 0 0 {name=l170 lab=vss}
T {taper toward the outputs} 1240 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3200 0 0 {name=Mawake_p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l171 lab=vddh}
C {lab_pin.sym} 1620 3230 0 0 {name=l172 lab=awake_h}
C {lab_pin.sym} 1580 3200 0 0 {name=l173 lab=settled_b}
C {lab_pin.sym} 1620 3200 0 0 {name=l174 lab=vddh}
T {two 1 um gates, the clamp and 5 fF} 1640 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3200 0 0 {name=Mawake_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l175 lab=awake_h}
C {lab_pin.sym} 2020 3230 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1980 3200 0 0 {name=l177 lab=settled_b}
C {lab_pin.sym} 2020 3200 0 0 {name=l178 lab=vss}
T {two 1 um gates, the clamp and 5 fF} 2040 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 3200 0 0 {name=Mawake_b_p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=l179 lab=vddh}
C {lab_pin.sym} 2420 3230 0 0 {name=l180 lab=awake_hb}
C {lab_pin.sym} 2380 3200 0 0 {name=l181 lab=awake_h}
C {lab_pin.sym} 2420 3200 0 0 {name=l182 lab=vddh}
T {two 1 um gates, the clamp and 5 fF} 2440 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 3200 0 0 {name=Mawake_b_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3170 0 0 {name=l183 lab=awake_hb}
C {lab_pin.sym} 2820 3230 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 2780 3200 0 0 {name=l185 lab=awake_h}
C {lab_pin.sym} 2820 3200 0 0 {name=l186 lab=vss}
T {two 1 um gates, the clamp and 5 fF} 2840 3120 0 0 0.2 0.2 {}
