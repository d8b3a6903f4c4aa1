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
C {opin.sym} -400 -60 0 0 {name=p7 lab=hit_h}
C {opin.sym} -400 -20 0 0 {name=p8 lab=hit_hb}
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
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=assist_on_h}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
T {holds above while the assist is on} 940 230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cpara.sym} 450 150 0 0 {name=Cpre model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 120 0 0 {name=l61 lab=preamp_out}
C {lab_pin.sym} 450 180 0 0 {name=l62 lab=vss}
T {wire estimate} 470 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 150 0 0 {name=Cgain model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 120 0 0 {name=l63 lab=gain_out}
C {lab_pin.sym} 750 180 0 0 {name=l64 lab=vss}
T {wire estimate} 770 140 0 0 0.2 0.2 {}
