cellname rename (UNNAMED) kq_bias

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc pad {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc cut {layer x y} {
    pad $layer $x $y 0.1 0.1
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select clear
}

proc m2 {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# metal2 from y0 to a via2 on the metal3 track at y1
proc tap {x y0 y1} {
    m2 $x $y0 [expr {$y1 > $y0 ? $y1 + 0.15 : $y1 - 0.15}]
    pad metal3 $x $y1 0.15 0.15
    cut via2 $x $y1
}

proc track {y x0 x1} {
    rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

# metal4 with a via3 onto each track it crosses at y
proc jumper {x args} {
    set ys [lsort -real $args]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {
        pad metal3 $x $y 0.15 0.15
        cut via3 $x $y
    }
}

proc via1 {x y} {
    pad metal1 $x $y 0.15 0.15
    pad metal2 $x $y 0.1 0.15
    cut via1 $x $y
}

proc via2 {x y} {
    pad metal2 $x $y 0.1 0.15
    pad metal3 $x $y 0.15 0.15
    cut via2 $x $y
}

# via1 with a short metal1 pad, for contacts 0.21 um from a gate pad
proc slim_via1 {x y} {
    pad metal1 $x $y 0.145 0.105
    pad metal2 $x $y 0.1 0.145
    cut via1 $x $y
}

# via1 on a gate pad, its metal1 run back over the poly to reach the minimum area
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.445}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    pad metal2 $x $y 0.1 0.145
    cut via1 $x $y
}

# vias stacked from metal$low to metal$high; the pads between meet the minimum area
proc stack {x y low high} {
    for {set m [expr {$low + 1}]} {$m <= $high} {incr m} {
        if {$m % 2} {pad metal$m $x $y 0.24 0.15} else {pad metal$m $x $y 0.15 0.24}
    }
    for {set m $low} {$m < $high} {incr m} {cut via$m $x $y}
}

# strips 0.34 um wide: at 0.3 um the thick-oxide marker grown around a strip is narrower than 0.86 um
proc ring {diffusion contact x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.34}] $x0 [expr {$y1 - 0.34}] $x1 $y1 \
                           $x0 $y0 [expr {$x0 + 0.34}] $y1 [expr {$x1 - 0.34}] $y0 $x1 $y1] {
        rect $diffusion $a $b $c $d
        rect metal1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect $contact [expr {$a + 0.09}] [expr {$b + 0.09}] [expr {$c - 0.09}] [expr {$d - 0.09}]
    }
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# channel tracks, metal3
array set mirror_channel {compare_mid 24.65 ref_mid 24.05 tail_mid 23.45 replica_mid 22.85}
array set switch_channel {mirror_gate 21.25 replica_drain 21.25 ibias 20.65 tail_drain 20.65 en_b 20.05 en_h 19.45}
array set middle_channel {en_b 11.9 compare 11.3 settled_b 11.3 en_delayed 10.7 awake_h 10.7 sink_cascode 10.7 settled 10.1 pload 9.5}
array set nmos_channel {en_h 6.95 sink_gate 3.35}
set pload_mid_track 1.45

# w is per finger; vias only on contacts that metal2 leaves, since a lone via pad is under the metal2 minimum area

# mirror row
# 28 fingers of 0.4/0.5 in one strip: 20 Mtail_mirror, 5 Mref_mirror, 2 Mreplica_mirror, 1 Mcompare_mirror
place sg13_hv_pmos mirror_dummy_left 11.05 24.78 w 0.4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0
place sg13_hv_pmos mirror 14.57 24.78 w 0.4 l 0.5 nf 28 topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0
place sg13_hv_pmos mirror_dummy_right 40.97 24.78 w 0.4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0

# cascode row
place sg13_hv_pmos cascode_dummy_left 9.73 21.38 w 0.4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0
place sg13_hv_pmos Mref_cascode 13.25 21.38 w 0.4 l 0.5 nf 5 topc 0 botc 1 conn_gates 1 viagate 0
place sg13_hv_pmos Mtail_cascode 19.41 21.38 w 0.4 l 0.5 nf 20 topc 0 botc 1 conn_gates 1 viagate 0
place sg13_hv_pmos Mreplica_cascode 38.77 21.38 w 0.4 l 0.5 nf 2 topc 0 botc 1 conn_gates 1 viagate 0
place sg13_hv_pmos cascode_dummy_right 42.29 21.38 w 0.4 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0

# switch row, tops aligned
# the cancel cascode alone runs up under the switch channel, where its gate pad meets the ibias strip of the cascode row
place sg13_hv_pmos Mcancel_mirror 8.28 12.28 w 4 l 0.5 nf 1 topc 1 botc 0 viasrc 0
place sg13_hv_pmos Mcancel_cascode 10.36 12.28 w 8 l 0.5 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
place sg13_hv_pmos Men_p 12.44 14.28 w 2 l 0.4 nf 1 topc 1 botc 0 viasrc 0
place sg13_hv_pmos Mdelay_p 14.42 14.28 w 2 l 0.4 nf 1 topc 1 botc 0 viasrc 0
place sg13_hv_pmos Mpload_pullup 38.38 15.28 w 1 l 0.4 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
place sg13_hv_pmos Mpload_diode 40.36 12.28 w 4 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
place sg13_hv_pmos Mtail_switch 42.94 12.28 w 4 l 0.4 nf 1 topc 0 botc 1

# settle detection, pmos on the lower ring with gates down
# each column drops its drain at x + 0.65 and its gate at x + 1.3, straight onto the nmos below
set vias {viagate 0 viasrc 0 viadrn 0}
place sg13_hv_pmos Mawake_b_p 16.4 12.28 w 4 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Mawake_p 18.38 12.28 w 4 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Msettled_b_p 20.36 12.28 w 1.6 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Msettled_p 22.34 12.28 w 1.2 l 0.4 nf 1 topc 0 botc 1 {*}$vias
# the compare reset sits high enough to keep its poly 0.24 um from the taller Msettled_p
place sg13_hv_pmos Mcompare_reset 22.87 14.08 w 0.8 l 0.4 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_pmos Mcompare_stop 24.32 12.28 w 0.4 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Mcompare_switch 25.1 13.6 w 0.4 l 0.4 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_pmos Mlift_stop 26.3 12.28 w 0.4 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Mlift_switch 28.28 12.28 w 0.4 l 0.7 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Mreplica_switch 30.56 12.28 w 0.8 l 0.4 nf 1 topc 0 botc 1 {*}$vias
place sg13_hv_pmos Mboost_switch 32.54 12.28 w 1.2 l 0.7 nf 1 topc 0 botc 1 {*}$vias

# upper nmos row, bottoms aligned
place sg13_hv_nmos Men_n 13.06 7.33 w 1 l 0.45 nf 1 topc 0 botc 1 viasrc 0
place sg13_hv_nmos Mdelay_n 15.04 7.33 w 1 l 0.45 nf 1 topc 0 botc 1 viasrc 0
place sg13_hv_nmos Mpload_cascode 35.65 7.33 w 0.5 l 0.5 nf 10 topc 0 botc 1 conn_gates 1 viagate 0

# settle detection, nmos under the upper ring with gates up, all poly ending at 10.07
# the latch gets a short gate contact in the middle of its 4 um poly, which keeps its settled pad small
place sg13_hv_nmos Mawake_b_n 17.035 7.52 w 2 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Mawake_n 19.015 7.52 w 2 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Msettled_b_n 20.995 8.72 w 0.8 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Msettled_n 22.975 9.22 w 0.3 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Mcompare_latch 24.955 9.22 w 0.3 l 4 nf 1 topc 1 botc 0 polycov 20 {*}$vias
place sg13_hv_nmos Mcascode_reset 31.195 9.22 w 0.3 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Mlevel 31.55 7.33 w 0.5 l 0.5 nf 2 topc 0 botc 1 conn_gates 1 {*}$vias
# the boost pass grows downward, since its gate pad must stay clear of the latch poly
place sg13_hv_nmos Mboost_pass 24.405 6.9 w 1.2 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Mcompare_sink 24.82 5.6 w 0.5 l 0.5 nf 3 topc 1 botc 0 conn_gates 1 {*}$vias

# lower nmos row
place sg13_hv_nmos Mhold1 19.7 1.82 w 0.65 l 0.6 nf 1 topc 1 botc 0 viasrc 0
place sg13_hv_nmos Mhold2 22 1.82 w 0.65 l 0.6 nf 1 topc 1 botc 0 viasrc 0
place sg13_hv_nmos Mdiode 28.4 1.82 w 0.5 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 {*}$vias
place sg13_hv_nmos Mgate_reset 31.6 1.82 w 0.3 l 0.45 nf 1 topc 1 botc 0 {*}$vias
place sg13_hv_nmos Mpload_reset 33.9 1.82 w 0.3 l 0.45 nf 1 topc 1 botc 0 viagate 0 viadrn 0
place sg13_hv_nmos Mpload_sink 35.65 1.82 w 0.5 l 0.5 nf 10 topc 1 botc 0 conn_gates 1 viagate 0 viadrn 0

# Rref: four 22.5 um strips in series between two dummies, joined in metal so that no strip bends
place rppd Rref 0.15 0.15 w 0.5 l 22.5 nx 6 bar 0 guard 1
foreach {x0 y0 x1 y1} {
    1.76 0.715 3.1 1.085
    2.74 23.695 4.08 24.065
    3.72 0.715 5.06 1.085
    0.78 0.715 1.14 1.2
    0.78 23.58 1.14 24.065
    5.68 0.715 6.04 1.2
    5.68 23.58 6.04 24.065
} {rect metal2 $x0 $y0 $x1 $y1}
foreach {x0 y0 x1 y1} {
    0.07 0.755 1.19 1.045
    0.07 23.735 1.19 24.025
    5.63 0.755 6.75 1.045
    5.63 23.735 6.75 24.025
    6.6 0.07 8.3 0.23
} {rect metal1 $x0 $y0 $x1 $y1}
tap 1.94 23.8 $switch_channel(mirror_gate)
tap 4.88 23.8 $switch_channel(ibias)

# wells and tap rings
rect nwell 7.46 11.41 46.16 27.34
ring hvnsd hvnsc 8.08 12.03 45.54 26.72
ring hvpsd hvpsc 8.08 0 45.54 10.67

# capacitors; top plates down to the gate strips
place cap_cmim Cmirror 2.35 15.8 w 10 l 10
place cap_cmim Ccascode 29.5 15.4 w 7 l 7
rect metal5 30 23.5 32 26.85
foreach x {10 12 30.5 31.5} {
    stack $x 26.55 1 5
}
foreach {x y x0 y0 x1 y1} {
    14.46 25.18 12.5 24.36 15.28 26
    38.66 21.78 36.5 20.96 39.48 22.6
} {
    pad metal1 $x $y 0.15 0.15
    stack $x $y 1 5
    pad metal5 $x $y 0.31 0.31
    pad via5 $x $y 0.31 0.31
    rect metal6 $x0 $y0 $x1 $y1
}

# mirror row wiring: contact k at 15.34 + 0.88 k, odd contacts up to the ring
foreach {k net} {0 compare_mid 2 tail_mid 4 tail_mid 6 ref_mid 8 tail_mid 10 tail_mid 12 tail_mid 14 replica_mid
                 16 tail_mid 18 tail_mid 20 tail_mid 22 ref_mid 24 tail_mid 26 tail_mid 28 ref_mid} {
    set x [expr {15.34 + 0.88 * $k}]
    tap $x 25.53 $mirror_channel($net)
    rect metal1 [expr {$x - 0.15}] 25.47 [expr {$x + 0.15}] 25.808
}
for {set k 1} {$k < 28} {incr k 2} {
    set x [expr {15.34 + 0.88 * $k}]
    rect metal1 [expr {$x - 0.13}] 25.47 [expr {$x + 0.13}] 26.55
}
foreach x {11.82 12.7 13.58 41.74 42.62 43.5} {
    rect metal1 [expr {$x - 0.13}] 25.47 [expr {$x + 0.13}] 26.55
}
rect metal1 9.34 25.1 15.34 25.26
via1 9.49 25.18
tap 9.49 25.18 $switch_channel(mirror_gate)

# cascode row wiring: drains down, sources up, one gate strip
foreach {first count drain source} {14.02 6 mirror_gate ref_mid 20.18 21 tail_drain tail_mid 39.54 3 replica_drain replica_mid} {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + 0.88 * $k}]
        if {$k % 2} {tap $x 22.27 $mirror_channel($source)} else {tap $x 22.13 $switch_channel($drain)}
        rect metal1 [expr {$x - 0.15}] 22.07 [expr {$x + 0.15}] 22.408
    }
}
foreach {x0 y0 x1 y1} {
    18.42 21.7 20.18 21.86
    37.78 21.7 39.54 21.86
    8.7 21.7 14.02 21.86
} {rect metal1 $x0 $y0 $x1 $y1}
via1 8.85 21.78
tap 8.85 21.78 $switch_channel(ibias)
foreach {x0 y0 x1 y1} {
    10.37 22.28 10.63 22.7
    11.25 22.28 11.51 22.7
    12.13 22.28 12.39 22.7
    8.25 22.54 10.5 22.7
    42.93 22.28 43.19 22.7
    43.81 22.28 44.07 22.7
    44.69 22.28 44.95 22.7
    44.82 22.54 45.37 22.7
} {rect metal1 $x0 $y0 $x1 $y1}

# mirror channel
track $mirror_channel(compare_mid) 15.34 26.65
track $mirror_channel(ref_mid) 14.9 39.98
track $mirror_channel(tail_mid) 17.1 38.22
track $mirror_channel(replica_mid) 27.66 40.42
jumper 26.65 $mirror_channel(compare_mid) 15.4
stack 26.65 15.4 2 3
m2 26.65 14.42 15.64

# switch row gates up, the replica drain up from the lower ring
foreach {x net} {9.49 mirror_gate 13.6 en_h 15.58 en_b 39.54 en_h} {
    tap $x 17.165 $switch_channel($net)
}
via1 32.11 13.5
m2 32.11 13.5 17
via2 32.11 17
track 17 32.11 37.17
via2 37.17 17
tap 37.17 17 $switch_channel(replica_drain)
tap 43.71 16.665 $switch_channel(tail_drain)
tap 44.1 12.635 $middle_channel(en_b)

# cancel cascode gate to the ibias strip
rect metal1 11.44 21.1 11.7 21.86

# switch channel
foreach {net x0 x1} {
    mirror_gate 1.94 17.54
    replica_drain 37.17 41.3
    ibias 4.88 8.85
    tail_drain 20.18 43.71
    en_b 13.21 15.58
    en_h 12.6 39.54
} {track $switch_channel($net) $x0 $x1}

# enable and delay inverters, drain to drain
foreach {x y0 y1} {13.21 8.57 15.135 15.19 8.57 15.135} {
    m2 $x $y0 $y1
}
via2 13.21 $middle_channel(en_b)
via2 15.19 $middle_channel(en_delayed)
jumper 12.6 $nmos_channel(en_h) $switch_channel(en_h)
jumper 13.21 $middle_channel(en_b) $switch_channel(en_b)
tap 15.605 7.435 $middle_channel(en_b)

# joins within the switch row
foreach {x0 y0 x1 y1} {
    39.8 16 41.26 16.8
    41 16.73 41.5 17.225
    8.9 12.97 10.06 13.27
    10.98 12.97 12.14 13.27
} {rect metal1 $x0 $y0 $x1 $y1}
via1 40.5 16.2
tap 40.5 16.2 $middle_channel(pload)
tap 9.05 13.03 $middle_channel(en_delayed)
via1 11.13 13.12
tap 11.13 13.12 $middle_channel(en_delayed)
track $middle_channel(en_delayed) 9.05 15.19
track $middle_channel(en_b) 13.21 44.1

# sources to the tap strips: contact, end of its first metal
foreach {x y} {13.99 15.02 15.97 15.02 39.15 16.02 42.51 13.02} {
    rect metal1 [expr {$x - 0.13}] 12.2 [expr {$x + 0.13}] $y
}
foreach {x y} {14.04 8.58 16.02 8.58} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 10.5
}
foreach x {20.83 23.13 29.43 31.75 34.05 35.8 37.56 39.32 41.08 42.84 44.6} {
    rect metal1 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] 2.12
}

# settle detection inverter columns
foreach x {16.4 18.38 20.36} {
    via1 [expr {$x + 0.65}] 13.2
    via1 [expr {$x + 0.65}] 9.3
    m2 [expr {$x + 0.65}] 9.3 13.2
    gate_via [expr {$x + 1.3}] 12.68
    gate_via [expr {$x + 1.3}] 9.92
    m2 [expr {$x + 1.3}] 9.92 12.68
}
via1 22.99 13.2
slim_via1 22.99 9.45
m2 22.99 9.45 13.2
gate_via 23.64 12.68
gate_via 23.64 9.92
via1 23.64 15.1
m2 23.64 9.92 15.1

# pmos sources down to the ring, the settled inverter's shared with the compare reset above it
foreach x {16.4 18.38 20.36} {
    rect metal1 [expr {$x + 1.42}] 12.97 [expr {$x + 1.9}] 13.27
    rect metal1 [expr {$x + 1.64}] 12.2 [expr {$x + 1.9}] 13.27
}
foreach x {28.28 32.54} {
    rect metal1 [expr {$x + 1.72}] 12.97 [expr {$x + 2.2}] 13.27
    rect metal1 [expr {$x + 1.94}] 12.2 [expr {$x + 2.2}] 13.27
}
rect metal1 23.76 12.97 24.55 13.63
rect metal1 24.29 12.2 24.55 15.43

# nmos sources up to the ring
foreach {x y} {17.885 9.37 19.865 9.37 21.845 9.37 23.825 9.47 29.355 9.47 32.045 9.47} {
    rect metal1 $x $y [expr {$x + 0.54}] 9.63
    rect metal1 [expr {$x + 0.28}] $y [expr {$x + 0.54}] 10.5
}

# compare reset above the settled inverter
gate_via 24.03 15.72
tap 24.03 15.72 $switch_channel(en_h)

# compare column through the latch, boost pass and sink
slim_via1 24.97 13.1
slim_via1 24.97 9.45
gate_via 24.97 8.5
slim_via1 24.97 6.03
slim_via1 26.73 6.03
m2 24.97 6.03 13.1
rect metal2 24.87 5.885 26.83 6.175
via2 24.97 $middle_channel(compare)

# stop gates joined in metal1, one drop to the latch gate
rect metal1 25.3 12.6 27.64 12.76
gate_via 27.6 12.68
gate_via 27.6 9.92
m2 27.6 9.92 12.68

# compare switch above its stop, lift switch beside its stop
rect metal1 25.74 12.97 26 14.55
gate_via 26.2 14.84
tap 26.2 14.84 $middle_channel(en_b)
slim_via1 26.65 14.42
rect metal1 27.72 12.97 29.18 13.23
gate_via 29.73 12.68
tap 29.73 12.68 $middle_channel(en_b)

# sink cascode from the lift stop and replica switch down to the level device gate strip
slim_via1 26.9 13.1
tap 26.9 13.1 $middle_channel(sink_cascode)
via1 31.21 13.2
slim_via1 31.21 9.45
slim_via1 31.21 7.48
m2 31.21 7.48 13.2
via2 31.21 $middle_channel(sink_cascode)
track $middle_channel(sink_cascode) 26.9 31.21
rect metal1 31.1 7.4 35.8 7.56
rect metal1 31.57 7.4 31.83 7.8
rect metal1 33.33 7.4 33.59 7.8
slim_via1 32.58 7.95
slim_via1 32.58 2.15
m2 32.58 2.15 7.95
via2 32.58 $nmos_channel(sink_gate)

# enable to the replica switch and the three resets
gate_via 31.86 12.68
gate_via 31.86 9.92
m2 31.86 9.92 12.68
via2 31.86 $middle_channel(en_b)
slim_via1 34.4 2.52
tap 34.4 2.52 $middle_channel(en_b)
rect metal1 31.96 2.44 34.67 2.6

# boost switch to its pass device under the compare column
gate_via 33.99 12.68
tap 33.99 12.68 $middle_channel(en_b)
slim_via1 33.19 13.1
slim_via1 24.5 7.78
m2 33.19 7 13.1
m2 24.5 7 7.78
via2 33.19 7
via2 24.5 7
track 7 24.5 33.19

# compare sink sources down to the ring, boost pass source onto its gate strip
foreach x {25.85 27.61} {
    rect metal1 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] 5.9
}
rect metal1 25.255 6.42 25.515 7.91
rect metal1 27.61 6.42 28.35 6.58
slim_via1 28.2 6.5
tap 28.2 6.5 $nmos_channel(sink_gate)

# middle channel
foreach {net x0 x1} {
    awake_h 17.7 19.03
    settled_b 19.68 21.01
    settled 21.66 27.6
    compare 23.64 24.97
} {track $middle_channel($net) $x0 $x1}
foreach {x net} {17.7 awake_h 19.03 awake_h 19.68 settled_b 21.01 settled_b 21.66 settled 22.99 settled 27.6 settled 23.64 compare} {
    via2 $x $middle_channel($net)
}

# stage-2 load bias: cascode sources straight down onto the sink drains
for {set k 0} {$k < 6} {incr k} {
    tap [expr {35.8 + 1.76 * $k}] 8.07 $middle_channel(pload)
}
track $middle_channel(pload) 35.8 44.6
for {set k 0} {$k < 5} {incr k} {
    set x [expr {36.68 + 1.76 * $k}]
    m2 $x 2.37 7.83
    tap $x 2.13 $pload_mid_track
}
tap 34.88 2.105 $pload_mid_track
track $pload_mid_track 34.88 43.72

# enable inverter gate down
tap 13.625 7.435 $nmos_channel(en_h)

# hold, diode and pload sink gates up to the sink gate track
tap 20.34 2.915 $nmos_channel(sink_gate)
tap 22.64 2.915 $nmos_channel(sink_gate)
foreach {x0 y0 x1 y1} {
    28.42 2.38 28.68 2.8
    30.18 2.38 30.44 2.8
    28.42 2.57 29.14 2.87
} {rect metal1 $x0 $y0 $x1 $y1}
foreach x {28.99 36.2} {
    via1 $x 2.72
    tap $x 2.72 $nmos_channel(sink_gate)
}
m2 19.85 1.1 2.13
m2 22.15 1.1 2.13

# nmos channel
foreach {net x0 x1} {
    en_h 12.6 13.625
    sink_gate 20.34 36.2
} {track $nmos_channel($net) $x0 $x1}

# first metal of contacts that only a via leaves, lengthened to the minimum area
foreach {x0 y0 x1 y1} {
    24.94 12.97 25.24 13.31
    26.92 12.97 27.22 13.31
    26.5 14.21 26.8 14.55
    22.975 9.29 23.275 9.63
    24.955 9.29 25.255 9.63
    31.195 9.29 31.495 9.63
    32.43 1.89 32.73 2.23
    34.73 1.917 35.03 2.255
} {rect metal1 $x0 $y0 $x1 $y1}

# ports
pin ibias metal3 6.5 20.65
pin en_h metal3 13.2 19.45
pin tail metal2 44.49 14.9
pin pload metal3 43.3 9.5
pin ihold1 metal2 19.85 1.3
pin ihold2 metal2 22.15 1.3
pin awake_h metal2 19.03 12.2
pin awake_hb metal2 17.05 12.2
pin vddh metal1 25 26.55
pin vss metal1 25 0.17

save kq_bias
gds write kq_bias.gds
quit -noprompt
