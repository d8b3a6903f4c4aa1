v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=anode}
C {iopin.sym} -160 60 0 0 {name=p2 lab=sense_low}
C {iopin.sym} -160 140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=5e-6 l=5.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=anode}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sense_low}
T {300 Ohm typ, 5 um wide for 2 mA} 30 -10 0 0 0.2 0.2 {}
