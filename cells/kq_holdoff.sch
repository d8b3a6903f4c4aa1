v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=start}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ihold}
C {opin.sym} -400 80 0 0 {name=p3 lab=done}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mreference l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ihold}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ihold}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode reference, 2 uA from kq_bias} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mmirror l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ihold}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {matched to the reference, 2 uA into the ramp} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mcharge l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=ramp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=start_n}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=feed}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {long for low leakage, little drop at 2 uA} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mfeedback l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ramp_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {snaps the ramp to vdd, weaker than Mclear} 1240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mclear l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ramp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=start_n}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {clears the ramp in 0.2 ns against Mfeedback} 1640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=Cramp model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=ramp}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=vss}
T {79 fF, 30 ns to the trip at 2 uA} 2040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=Cwire_ramp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=vss}
T {ramp wiring estimate} 2440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mstart_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=start_n}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=start}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
T {fast start_n edge into the Mclear gate} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=Mstart_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=start_n}
C {lab_pin.sym} 380 320 0 0 {name=l30 lab=start}
C {lab_pin.sym} 420 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l32 lab=vss}
T {narrow, little leakage while start is low} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=Mtrip_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l33 lab=ramp_n}
C {lab_pin.sym} 780 320 0 0 {name=l34 lab=ramp}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=trip_top}
C {lab_pin.sym} 820 320 0 0 {name=l36 lab=vdd}
T {turns the trip stage off once the ramp is high} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=Mtrip_n l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=ramp_n}
C {lab_pin.sym} 1180 320 0 0 {name=l38 lab=ramp}
C {lab_pin.sym} 1220 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l40 lab=vss}
T {weak, sinks 2 uA at about 0.7 V} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=Mdone_p l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=l41 lab=done}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=ramp_n}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 320 0 0 {name=l44 lab=vdd}
T {two stdcell inputs and wiring, long for low leakage} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=Mdone_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=done}
C {lab_pin.sym} 1980 320 0 0 {name=l46 lab=ramp_n}
C {lab_pin.sym} 2020 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l48 lab=vss}
T {two stdcell inputs and wiring} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 320 0 0 {name=Cwire_done model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l49 lab=done}
C {lab_pin.sym} 2400 350 0 0 {name=l50 lab=vss}
T {output wiring estimate} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mtrip_source l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=trip_top}
C {lab_pin.sym} -20 640 0 0 {name=l52 lab=ihold}
C {lab_pin.sym} 20 610 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l54 lab=vdd}
T {caps the trip stage at the 2 uA timing current} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=Mrelease l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l55 lab=ramp_n}
C {lab_pin.sym} 380 640 0 0 {name=l56 lab=start}
C {lab_pin.sym} 420 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l58 lab=vdd}
T {returns ramp_n high within 0.2 ns of start falling} 440 560 0 0 0.2 0.2 {}
