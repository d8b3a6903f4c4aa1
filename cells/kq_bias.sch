v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en_h}
C {iopin.sym} -400 80 0 0 {name=p3 lab=tail}
C {opin.sym} -400 120 0 0 {name=p4 lab=pload}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ihold1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ihold2}
C {opin.sym} -400 240 0 0 {name=p7 lab=awake_h}
C {opin.sym} -400 280 0 0 {name=p8 lab=awake_hb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vddh}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mreference l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 lab=pbias}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=l3 lab=vddh}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vddh}
T {10 uA bench reference, low overdrive} 40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=Mreference_cascode l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 370 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 420 400 0 0 {name=l8 lab=vddh}
T {short and wide, so the cascode costs little headroom} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=Menable_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l9 lab=en_hb}
C {lab_pin.sym} 780 400 0 0 {name=l10 lab=en_h}
C {lab_pin.sym} 820 370 0 0 {name=l11 lab=vddh}
C {lab_pin.sym} 820 400 0 0 {name=l12 lab=vddh}
T {drives six switch gates} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Menable_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l13 lab=en_hb}
C {lab_pin.sym} 1180 400 0 0 {name=l14 lab=en_h}
C {lab_pin.sym} 1220 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l16 lab=vss}
T {drives six switch gates} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mtail l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l17 lab=tail_top}
C {lab_pin.sym} 1580 400 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1620 370 0 0 {name=l19 lab=vddh}
C {lab_pin.sym} 1620 400 0 0 {name=l20 lab=vddh}
T {four times the reference, 40 uA} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=Mtail_switch l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l21 lab=tail_mid}
C {lab_pin.sym} 1980 400 0 0 {name=l22 lab=en_hb}
C {lab_pin.sym} 2020 370 0 0 {name=l23 lab=tail_top}
C {lab_pin.sym} 2020 400 0 0 {name=l24 lab=vddh}
T {small, so its gate charge barely kicks the tail} 2040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=Mtail_cascode l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 700 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 670 0 0 {name=l27 lab=tail_mid}
C {lab_pin.sym} 20 700 0 0 {name=l28 lab=vddh}
T {cascode at the reference's density} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=Msink_source l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l29 lab=sink_top}
C {lab_pin.sym} 380 700 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 420 670 0 0 {name=l31 lab=vddh}
C {lab_pin.sym} 420 700 0 0 {name=l32 lab=vddh}
T {10 uA for the nmos reference} 440 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=Msink_switch l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 780 700 0 0 {name=l34 lab=en_hb}
C {lab_pin.sym} 820 670 0 0 {name=l35 lab=sink_top}
C {lab_pin.sym} 820 700 0 0 {name=l36 lab=vddh}
T {off in sleep} 840 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=Msink_reference l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 1180 700 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l40 lab=vss}
T {nmos diode, 10 uA} 1240 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=Msink_clear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 1580 700 0 0 {name=l42 lab=en_hb}
C {lab_pin.sym} 1620 730 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l44 lab=vss}
T {holds the sinks off in sleep} 1640 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 700 0 0 {name=Mload_sink l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l45 lab=pload}
C {lab_pin.sym} 1980 700 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 2020 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=l48 lab=vss}
T {20 uA into the load diode} 2040 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=Mload_diode l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l49 lab=pload}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=pload}
C {lab_pin.sym} 20 970 0 0 {name=l51 lab=vddh}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vddh}
T {same size as the stage-2 load, 20 uA} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=Mload_off l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l53 lab=pload}
C {lab_pin.sym} 380 1000 0 0 {name=l54 lab=en_h}
C {lab_pin.sym} 420 970 0 0 {name=l55 lab=vddh}
C {lab_pin.sym} 420 1000 0 0 {name=l56 lab=vddh}
T {turns the stage-2 load off in sleep} 440 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=Mhold1 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l57 lab=ihold1}
C {lab_pin.sym} 780 1000 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 820 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l60 lab=vss}
T {2 uA, a fifth of the nmos reference} 840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=Mhold2 l=2.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l61 lab=ihold2}
C {lab_pin.sym} 1180 1000 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 1220 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l64 lab=vss}
T {2 uA, a fifth of the nmos reference} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=Mreplica l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l65 lab=replica_top}
C {lab_pin.sym} 1580 1000 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1620 970 0 0 {name=l67 lab=vddh}
C {lab_pin.sym} 1620 1000 0 0 {name=l68 lab=vddh}
T {a replica of the tail at an eighth of its current} 1640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=Mreplica_switch l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l69 lab=replica}
C {lab_pin.sym} 1980 1000 0 0 {name=l70 lab=en_hb}
C {lab_pin.sym} 2020 970 0 0 {name=l71 lab=replica_top}
C {lab_pin.sym} 2020 1000 0 0 {name=l72 lab=vddh}
T {switched with the tail} 2040 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mreplica_clear l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l73 lab=replica}
C {lab_pin.sym} -20 1300 0 0 {name=l74 lab=en_hb}
C {lab_pin.sym} 20 1330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l76 lab=vss}
T {drops awake as soon as en_h falls} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1300 0 0 {name=Creplica model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l77 lab=replica}
C {lab_pin.sym} 400 1330 0 0 {name=l78 lab=vss}
T {sets the wake delay with the replica current} 440 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1300 0 0 {name=Mawake1_p l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l79 lab=replica_b}
C {lab_pin.sym} 780 1300 0 0 {name=l80 lab=replica}
C {lab_pin.sym} 820 1270 0 0 {name=l81 lab=vddh}
C {lab_pin.sym} 820 1300 0 0 {name=l82 lab=vddh}
T {trips low so that the replica current sets the delay} 840 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=Mawake1_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l83 lab=replica_b}
C {lab_pin.sym} 1180 1300 0 0 {name=l84 lab=replica}
C {lab_pin.sym} 1220 1330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l86 lab=vss}
T {trips low so that the replica current sets the delay} 1240 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=Mawake2_p l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l87 lab=awake_h}
C {lab_pin.sym} 1580 1300 0 0 {name=l88 lab=replica_b}
C {lab_pin.sym} 1620 1270 0 0 {name=l89 lab=vddh}
C {lab_pin.sym} 1620 1300 0 0 {name=l90 lab=vddh}
T {drives two shifter inputs and the clamp} 1640 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1300 0 0 {name=Mawake2_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l91 lab=awake_h}
C {lab_pin.sym} 1980 1300 0 0 {name=l92 lab=replica_b}
C {lab_pin.sym} 2020 1330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l94 lab=vss}
T {drives two shifter inputs and the clamp} 2040 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mawake3_p l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l95 lab=awake_hb}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=awake_h}
C {lab_pin.sym} 20 1570 0 0 {name=l97 lab=vddh}
C {lab_pin.sym} 20 1600 0 0 {name=l98 lab=vddh}
T {complement for the down shifter} 40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=Mawake3_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l99 lab=awake_hb}
C {lab_pin.sym} 380 1600 0 0 {name=l100 lab=awake_h}
C {lab_pin.sym} 420 1630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l102 lab=vss}
T {complement for the down shifter} 440 1520 0 0 0.2 0.2 {}
