cellname rename (UNNAMED) kq_switch

# gencell drops a device by its corner, so getcell puts the device origin back on x y
proc device {name x y type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name guard 1 conn_gates 1 {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gate contact up to metal4
proc gate {x y} {
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# metal3 at y, via2 down to each drop and via3 up to each tap
proc strap {y drops taps} {
    set xs [concat $drops $taps]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach x $drops { via via2 $x $y }
    foreach x $taps { via via3 $x $y }
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# device options
# gate contacts face the channel. set_y_to_guard moves each ring 0.2 um out, since on the side
# without a gate contact the kit's ring breaks the 0.4 um pSD rules of the extra deck (pSD.i1, pSD.j1).
set pmos_row {topc 0 botc 1 set_y_to_guard 0.45}
# shorter via columns keep the nmos stripes' metal2 0.21 um clear of the gate bar (M2.b)
set nmos_row {topc 1 botc 0 set_y_to_guard 0.45 viasrc +90 viadrn +90}
set nmos_short {topc 1 botc 0 set_y_to_guard 0.45 viasrc +80 viadrn +80}
# the generator's vias on the 0.3 um and 0.6 um delay devices break M1.b and M2.b, so theirs are drawn by hand
set pmos_delay {topc 0 botc 1 set_y_to_guard 0.45 viagate 0 viasrc 0 viadrn 0}
set nmos_delay {topc 1 botc 0 set_y_to_guard 0.45 viagate 0 viasrc 0 viadrn 0}

# pmos row
# wide devices are folded into fingers of 10 um or less; netgen adds parallel widths
device MPpulse1 12.975 27.525 sg13_hv_pmos w 8 l 0.4 nf 1 {*}$pmos_row
device MPpulse2 15.625 27.525 sg13_hv_pmos w 8 l 0.4 nf 1 {*}$pmos_row
device MPassist_nand1 18.69 29.525 sg13_hv_pmos w 4 l 0.4 nf 1 {*}$pmos_row
device MPassist_nand2 22.17 30.525 sg13_hv_pmos w 2 l 0.4 nf 1 {*}$pmos_row
device MPassist_on 25.235 30.525 sg13_hv_pmos w 2 l 0.4 nf 1 {*}$pmos_row
device MPassist_driver 29.005 27.525 sg13_hv_pmos w 8 l 0.4 nf 4 {*}$pmos_row
device MParm_input 32.775 30.025 sg13_hv_pmos w 3 l 0.4 nf 1 {*}$pmos_row
device MParm_buffer 35.765 27.525 sg13_hv_pmos w 8 l 0.4 nf 2 {*}$pmos_row
device MParm_nand1 39.145 28.525 sg13_hv_pmos w 6 l 0.4 nf 2 {*}$pmos_row
device MParm_nand2 42.135 30.525 sg13_hv_pmos w 2 l 0.4 nf 1 {*}$pmos_row
device MParm_driver 45.515 27.525 sg13_hv_pmos w 8 l 0.4 nf 3 {*}$pmos_row
device MPquench_nor1 49.285 26.525 sg13_hv_pmos w 10 l 0.4 nf 2 {*}$pmos_row
device MPquench_nor2 52.665 26.525 sg13_hv_pmos w 10 l 0.4 nf 2 {*}$pmos_row
device MPquench_nor3 56.045 26.525 sg13_hv_pmos w 10 l 0.4 nf 2 {*}$pmos_row
device MPquench_driver 59.815 27.525 sg13_hv_pmos w 8 l 0.4 nf 3 {*}$pmos_row

# nmos row
device MNassist_input 2.075 3.625 sg13_hv_nmos w 1.5 l 0.45 nf 1 {*}$nmos_short
device MNdelay_stage1 4.8 3.025 sg13_hv_nmos w 0.3 l 0.6 nf 1 {*}$nmos_delay
device MNdelay_stage2 7.6 3.025 sg13_hv_nmos w 0.3 l 0.6 nf 1 {*}$nmos_delay
device MNdelay_stage3 10.325 3.625 sg13_hv_nmos w 1.5 l 0.45 nf 1 {*}$nmos_short
device MNpulse1 12.975 3.875 sg13_hv_nmos w 2 l 0.45 nf 1 {*}$nmos_short
device MNpulse2 15.625 3.875 sg13_hv_nmos w 2 l 0.45 nf 1 {*}$nmos_short
device MNassist_nand1 18.69 5.875 sg13_hv_nmos w 6 l 0.45 nf 2 {*}$nmos_row
device MNassist_nand2 22.17 5.875 sg13_hv_nmos w 6 l 0.45 nf 2 {*}$nmos_row
device MNassist_on 25.235 3.375 sg13_hv_nmos w 1 l 0.45 nf 1 {*}$nmos_short
device MNassist_driver 29.005 6.875 sg13_hv_nmos w 8 l 0.45 nf 2 {*}$nmos_row
device MNarm_input 32.775 3.625 sg13_hv_nmos w 1.5 l 0.45 nf 1 {*}$nmos_short
device MNarm_buffer 35.765 6.875 sg13_hv_nmos w 8 l 0.45 nf 1 {*}$nmos_row
device MNarm_nand1 39.145 6.875 sg13_hv_nmos w 8 l 0.45 nf 1 {*}$nmos_row
device MNarm_nand2 42.135 6.875 sg13_hv_nmos w 8 l 0.45 nf 1 {*}$nmos_row
device MNarm_driver 45.515 5.875 sg13_hv_nmos w 6 l 0.45 nf 2 {*}$nmos_row
device MNquench_nor1 49.285 5.875 sg13_hv_nmos w 6 l 0.45 nf 1 {*}$nmos_row
device MNquench_nor2 52.665 3.375 sg13_hv_nmos w 1 l 0.45 nf 1 {*}$nmos_short
device MNquench_nor3 56.045 3.375 sg13_hv_nmos w 1 l 0.45 nf 1 {*}$nmos_short
device MNquench_driver 59.815 5.875 sg13_hv_nmos w 6 l 0.45 nf 2 {*}$nmos_row

# one-shot delay pmos
# these sit just above their nmos rather than in the pmos row, which keeps
# the weakly driven delay nodes to a few um of wire
device MPassist_input 2.075 9.575 sg13_hv_pmos w 3 l 0.4 nf 1 {*}$pmos_row
device MPdelay_stage1 4.8 8.375 sg13_hv_pmos w 0.6 l 0.6 nf 1 {*}$pmos_delay
device MPdelay_stage2 7.6 8.375 sg13_hv_pmos w 0.6 l 0.6 nf 1 {*}$pmos_delay
device MPdelay_stage3 10.325 9.575 sg13_hv_pmos w 3 l 0.4 nf 1 {*}$pmos_row

# switches
# their gates face the rails, so that the drains run straight into the anode and sense_low buses
device Mquench 65.145 26.525 sg13_hv_pmos w 10 l 0.4 nf 6 topc 1 botc 0 set_y_to_guard 0.45
device Massist 65.145 9.875 sg13_hv_nmos w 14 l 0.45 nf 4 topc 0 botc 1 set_y_to_guard 0.45 viasrc -90 viadrn -90
device Marm 70.285 7.875 sg13_hv_nmos w 10 l 0.45 nf 4 topc 0 botc 1 set_y_to_guard 0.45 viasrc -90 viadrn -90

# guard ring gaps
# tap diffusion between neighbouring rings keeps the thick-oxide marker in one piece (TGO.e)
rect hvnsd 3.125 7.2 3.65 9.55
rect hvnsd 5.95 7.2 6.45 9.55
rect hvnsd 8.75 7.2 9.275 9.55
rect hvnsd 14.025 22.65 14.575 32.4
rect hvnsd 16.675 26.65 17.64 32.4
rect hvnsd 19.74 28.65 21.12 32.4
rect hvnsd 23.22 28.65 24.185 32.4
rect hvnsd 26.285 28.65 26.785 32.4
rect hvnsd 31.225 27.65 31.725 32.4
rect hvnsd 33.825 27.65 34.325 32.4
rect hvnsd 37.205 24.65 37.705 32.4
rect hvnsd 40.585 28.65 41.085 32.4
rect hvnsd 43.185 28.65 43.685 32.4
rect hvnsd 47.345 22.65 47.845 32.4
rect hvnsd 50.725 20.65 51.225 32.4
rect hvnsd 54.105 20.65 54.605 32.4
rect hvnsd 57.485 22.65 57.985 32.4
rect hvnsd 61.645 22.65 62.145 32.4
rect hvpsd 3.15 2 3.65 4.05
rect hvpsd 5.95 2 6.45 4.05
rect hvpsd 8.75 2 9.25 4.05
rect hvpsd 11.4 2 11.9 5.25
rect hvpsd 14.05 2 14.55 5.75
rect hvpsd 16.7 2 17.2 5.75
rect hvpsd 20.18 2 20.68 9.75
rect hvpsd 23.66 2 24.16 4.75
rect hvpsd 26.31 2 27.515 4.75
rect hvpsd 30.495 2 31.7 5.25
rect hvpsd 33.85 2 34.69 5.25
rect hvpsd 36.84 2 38.07 11.75
rect hvpsd 40.22 2 41.06 11.75
rect hvpsd 43.21 2 44.025 9.75
rect hvpsd 47.005 2 48.21 9.75
rect hvpsd 50.36 2 51.59 4.75
rect hvpsd 53.74 2 54.97 4.75
rect hvpsd 57.12 2 58.325 4.75
rect hvpsd 61.305 2 62.825 9.75
rect hvpsd 67.465 2 67.965 13.75

# pmos wells
rect nwell 0.405 6.58 11.995 12.57
rect nwell 11.305 20.03 68.765 33.02

# rails
rect metal1 0.3 0 74.105 2.23
rect metal2 0.3 0 74.105 2.1
rect via1 0.45 0.15 73.955 1.95
rect metal1 0.3 32.17 69.445 34.4
rect metal2 0.3 32.3 69.445 34.4
rect via1 0.45 32.45 69.295 34.25

# one-shot vddh
rect metal1 0.3 11.72 11.375 12.95
rect metal2 0.3 11.85 11.375 12.95
rect via1 0.45 12 11.225 12.8
rect metal1 4.5 9.36 5.1 11.75
rect metal1 7.3 9.36 7.9 11.75
rect metal1 0.3 11.95 1.1 32.4
rect metal2 0.3 11.95 1.1 32.4
rect via1 0.45 13.15 0.95 32.1

# assist input buffer
rect metal1 1.585 11 1.785 11.8
rect metal1 1.54 2.15 1.78 2.95
gate 2.075 7.95
gate 2.075 4.5
riser 2.075 4.5 7.95
strap 8.655 {2.465} {2.975}
strap 3.73 {2.49} {2.975}
riser 2.975 3.73 13.9

# delay1 inverter
rect metal1 4.21 8.6 4.41 9.4
rect metal1 4.21 2.15 4.41 2.95
rect metal1 4.65 7.655 4.95 8.03
via via1 4.8 7.81
rect metal2 4.5 7.68 5.1 7.94
gate 4.8 7.81
rect metal1 4.65 3.22 4.95 3.605
via via1 4.8 3.445
rect metal2 4.5 3.315 5.1 3.575
gate 4.8 3.445
riser 4.8 3.445 7.81
rect metal2 5.14 8.24 5.44 8.77
via via1 5.29 8.47
rect metal1 5.16 2.575 5.42 3.01
rect metal2 5.14 2.475 5.44 2.975
via via1 5.29 2.725
strap 8.47 {5.29} {5.8}
strap 2.725 {5.29} {5.8}
riser 5.8 2.725 8.47

# delay2 inverter
rect metal1 7.01 8.6 7.21 9.4
rect metal1 7.01 2.15 7.21 2.95
rect metal1 7.45 7.655 7.75 8.03
via via1 7.6 7.81
rect metal2 7.3 7.68 7.9 7.94
gate 7.6 7.81
rect metal1 7.45 3.22 7.75 3.605
via via1 7.6 3.445
rect metal2 7.3 3.315 7.9 3.575
gate 7.6 3.445
riser 7.6 3.445 7.81
rect metal2 7.94 8.24 8.24 8.77
via via1 8.09 8.47
rect metal1 7.96 2.575 8.22 3.01
rect metal2 7.94 2.475 8.24 2.975
via via1 8.09 2.725
strap 8.47 {8.09} {8.6}
strap 2.725 {8.09} {8.6}
riser 8.6 2.725 8.47

# assist_late inverter
rect metal1 9.835 11 10.035 11.8
rect metal1 9.79 2.15 10.03 2.95
gate 10.325 7.95
gate 10.325 4.5
riser 10.325 4.5 7.95
strap 8.655 {10.715} {11.225}
strap 3.73 {10.74} {11.225}
riser 11.225 3.73 14.6

# pulse gate
rect metal1 12.485 31.45 12.685 32.25
rect metal1 12.44 2.15 12.68 2.95
rect metal1 15.92 2.15 16.16 2.95
gate 12.975 23.4
gate 12.975 5
riser 12.975 5 23.4
gate 15.625 23.4
gate 15.625 5
riser 15.625 5 23.4
strap 24.105 {13.365 15.235} {}
strap 24.105 {16.015} {16.525}
riser 16.525 15.3 24.105
strap 4.13 {13.39 15.21} {14.3}
riser 14.3 4.13 15.3

# assist nand
rect metal1 18.2 31.45 18.4 32.25
rect metal1 22.46 31.45 22.66 32.25
rect metal1 17.74 2.15 17.98 2.95
rect metal1 19.4 2.15 19.64 2.95
gate 18.69 27.4
gate 18.69 9
riser 18.69 9 27.4
gate 22.17 29.4
gate 22.17 9
riser 22.17 9 29.4
strap 30.105 {19.08 21.78} {23.17}
strap 7.915 {18.69 21.34 23} {}
strap 7.215 {22.17} {23.17}
riser 23.17 7.215 30.105

# clamp output
rect metal1 24.745 31.45 24.945 32.25
rect metal1 24.7 2.15 24.94 2.95
gate 25.235 29.4
gate 25.235 4
riser 25.235 4 29.4
strap 30.105 {25.625} {26.135}
strap 3.33 {25.65} {26.135}
riser 26.135 3.33 30.105

# assist driver
rect metal1 27.345 31.45 27.545 32.25
rect metal1 28.905 31.45 29.105 32.25
rect metal1 30.465 31.45 30.665 32.25
rect metal1 28.055 2.15 28.295 2.95
rect metal1 29.715 2.15 29.955 2.95
gate 28.505 23.4
gate 28.505 11
riser 28.505 11 23.4
strap 24.105 {28.225 29.785} {29.405}
strap 9.715 {29.005} {29.405}
riser 29.405 2.75 24.105
via via3 29.405 2.75

# arm input buffer
rect metal1 32.285 31.45 32.485 32.25
rect metal1 32.24 2.15 32.48 2.95
gate 32.775 28.4
gate 32.775 4.5
riser 32.775 4.5 28.4
strap 29.105 {33.165} {33.675}
strap 3.73 {33.19} {33.675}
riser 33.675 3.73 29.105

# arm buffer
rect metal1 34.885 31.45 35.085 32.25
rect metal1 36.445 31.45 36.645 32.25
rect metal1 35.23 2.15 35.47 2.95
gate 35.565 23.4
gate 35.565 11
riser 35.565 11 23.4
strap 24.105 {35.765} {36.365}
strap 9.715 {36.18} {36.365}
riser 36.365 9.715 24.105

# arm nand
rect metal1 38.265 31.45 38.465 32.25
rect metal1 39.825 31.45 40.025 32.25
rect metal1 42.425 31.45 42.625 32.25
rect metal1 38.61 2.15 38.85 2.95
gate 38.945 25.4
gate 38.945 11
riser 38.945 11 25.4
gate 42.135 29.4
gate 42.135 11
riser 42.135 11 29.4
strap 30.105 {39.145 41.745} {43.135}
strap 9.715 {39.56 41.72} {}
strap 9.715 {42.55} {43.135}
riser 43.135 9.715 30.105

# arm driver
rect metal1 44.245 31.45 44.445 32.25
rect metal1 45.805 31.45 46.005 32.25
rect metal1 44.565 2.15 44.805 2.95
rect metal1 46.225 2.15 46.465 2.95
gate 44.915 23.4
gate 44.915 9
riser 44.915 9 23.4
strap 24.105 {45.125 46.685} {45.815}
strap 7.915 {45.515} {45.815}
riser 45.815 1.15 24.105
via via3 45.815 1.15

# quench nor
rect metal1 48.405 31.45 48.605 32.25
rect metal1 49.965 31.45 50.165 32.25
rect metal1 48.75 2.15 48.99 2.95
rect metal1 52.13 2.15 52.37 2.95
rect metal1 55.51 2.15 55.75 2.95
gate 48.685 21.4
riser 48.685 15.3 21.4
gate 49.285 9
riser 49.285 9 16.7
gate 52.665 21.4
gate 52.665 4
riser 52.665 4 21.4
gate 56.045 21.4
gate 56.045 4
riser 56.045 4 21.4
strap 22.105 {49.285 52.665} {}
strap 22.805 {51.885 53.445 55.265 56.825} {}
strap 22.105 {56.045} {56.845}
strap 3.49 {49.7 53.08 56.46} {56.845}
riser 56.845 3.49 22.105

# quench driver
rect metal1 58.545 31.45 58.745 32.25
rect metal1 60.105 31.45 60.305 32.25
rect metal1 58.865 2.15 59.105 2.95
rect metal1 60.525 2.15 60.765 2.95
gate 59.215 23.4
gate 59.215 9
riser 59.215 9 23.4
strap 24.105 {59.425 60.985} {60.115}
strap 7.915 {59.815} {60.115}
riser 60.115 7.915 31.65
via via3 60.115 31.65

# channel
strap 5.3 {} {2.975 4.8}
strap 5.3 {} {8.6 10.325}
rect metal3 0.3 5.95 2.075 6.25
strap 6.1 {} {2.075}
strap 6.1 {} {5.8 7.6}
strap 13.9 {} {2.975 12.975}
strap 13.9 {} {23.17 25.235 28.505}
strap 13.9 {} {33.675 35.565}
strap 13.9 {} {43.135 44.915}
strap 13.9 {} {45.815 56.045}
strap 13.9 {} {56.845 59.215}
strap 14.6 {} {11.225 15.625}
strap 14.6 {} {29.405 52.665}
strap 15.3 {} {14.3 16.525 18.69}
strap 15.3 {} {36.365 38.945 48.685}
strap 16 {} {22.17 42.135 60.115}
rect metal3 0.3 16.55 32.775 16.85
strap 16.7 {} {32.775 49.285}
rect metal3 0.3 17.25 26.135 17.55
strap 17.4 {} {26.135}

# quench gate
rect metal3 59.965 31.5 67.485 31.8
foreach x {63.195 63.975 64.755 65.535 66.315 67.095} { via via2 $x 31.65 }

# assist gate
rect metal3 29.255 2.6 66.805 2.9
foreach x {63.9 64.73 65.56 66.39} { via via2 $x 2.75 }

# arm gate
rect metal3 45.665 1 69.185 1.3
rect metal3 68.885 1 69.185 2.9
rect metal3 68.885 2.6 71.945 2.9
foreach x {69.04 69.87 70.7 71.53} { via via2 $x 2.75 }

# anode
rect metal1 62.705 20.8 62.905 21.6
rect metal1 64.265 20.8 64.465 21.6
rect metal1 65.825 20.8 66.025 21.6
rect metal1 67.385 20.8 67.585 21.6
rect metal1 63.365 16.8 63.605 17.6
rect metal1 65.025 16.8 65.265 17.6
rect metal1 66.685 16.8 66.925 17.6
rect metal2 63.485 21.265 63.685 21.615
rect metal2 65.045 21.265 65.245 21.615
rect metal2 66.605 21.265 66.805 21.615
rect metal2 64.215 16.79 64.415 17.14
rect metal2 65.875 16.79 66.075 17.14
rect metal2 62.545 17.09 74.105 21.315
rect metal1 62.545 17.98 74.105 20.42
rect via1 62.695 18.08 73.955 20.32

# sense_low
rect metal1 68.505 12.8 68.745 13.6
rect metal1 70.165 12.8 70.405 13.6
rect metal1 71.825 12.8 72.065 13.6
rect metal2 69.355 12.79 69.555 13.14
rect metal2 71.015 12.79 71.215 13.14
rect metal2 67.645 13.09 74.105 16.28
rect metal1 67.645 13.98 74.105 16.18
rect via1 67.795 14.08 73.955 16.08

# supply straps
rect metal1 61.135 0 62.995 17.68
rect metal2 61.335 0 62.595 16.69
rect via1 61.485 2.4 62.445 16.54
rect metal1 67.295 2 68.135 13.68
rect metal1 72.435 0 74.105 13.68
rect metal2 72.835 0 74.105 12.69
rect via1 72.985 2.4 73.955 12.54
rect metal1 61.475 20.72 62.315 32.4
rect metal1 67.975 20.72 69.445 32.4
rect metal2 68.375 21.715 69.445 32.4
rect via1 68.525 21.865 69.295 32.3

# ports, in subcircuit order
port_label anode metal2 73.105 19.2
port_label sense_low metal2 73.105 15.08
port_label arm_h metal3 0.6 16.7
port_label assist_h metal3 0.6 6.1
port_label assist_on_h metal3 0.6 17.4
port_label vddh metal2 1.3 33.4
port_label vss metal2 1.3 1

select clear
save kq_switch
gds write kq_switch.gds
quit -noprompt
