cellname rename (UNNAMED) kq_comp

# drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {
        set $v [format %.3f [uplevel 1 [list expr [set $v]]]]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect metal2 $x-0.1 $y-0.15 $x+0.1 $y+0.15
    rect via1 $x-0.1 $y-0.1 $x+0.1 $y+0.1
}

proc via2 {x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect metal2 $x-0.1 $y-0.15 $x+0.1 $y+0.15
    rect metal3 $x-0.15 $y-0.1 $x+0.15 $y+0.1
    rect via2 $x-0.1 $y-0.1 $x+0.1 $y+0.1
}

proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1+0.03 $y1+0.03 $x2-0.03 $y2-0.03
    rect $contact $x1+0.1 $y1+0.1 $x2-0.1 $y2-0.1
}

proc label_port {name layer x y} {
    rect $layer $x-0.05 $y-0.05 $x+0.05 $y+0.05
    label $name c $layer
    port make
}

# x, y: centre of the gates; the generator puts an nmos off centre by its single poly contact
proc device {name type x y args} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    set parameters [dict merge {topc 1 botc 1} $args]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift 0
    if {$type eq "sg13_hv_nmos"} {
        set shift [expr {0.095 * ([dict get $parameters topc] - [dict get $parameters botc])}]
    }
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [format %.3f [expr {$x - $width / 2}]]um [format %.3f [expr {$y + $shift - $height / 2}]]um
    select clear
}

# input pair: dummy, inp, inn, inn, inp, dummy in one row of 8u fingers
set pair_w 8
set pair_l 0.6
set pair_x 1.9
set pair_y 9.8
set pair_pitch 0.98
foreach {finger name topc botc} {
    0 pair_dummy_left 1 0
    1 pair_inp_a 1 0
    2 pair_inn_a 0 1
    3 pair_inn_b 0 1
    4 pair_inp_b 1 0
    5 pair_dummy_right 1 0
} {
    device $name sg13_hv_pmos $pair_x+$pair_pitch*$finger $pair_y w $pair_w l $pair_l topc $topc botc $botc
}
for {set k 0} {$k <= 6} {incr k} {
    set diffusion($k) [expr {$pair_x - 0.49 + $pair_pitch * $k}]
}
for {set finger 0} {$finger <= 5} {incr finger} {
    set gate($finger) [expr {$pair_x + $pair_pitch * $finger}]
}

# pair well and its ring of n-well ties
rect nwell 0.03 3.55 8.67 15.56
tap hvnsd hvnsc 0.65 4.17 1.01 14.93
tap hvnsd hvnsc 7.69 4.17 8.05 14.93
tap hvnsd hvnsc 0.65 4.17 8.05 4.53
tap hvnsd hvnsc 0.65 14.57 8.05 14.93

# mirror drains to a bus below the pair
foreach k {0 1 5 6} {
    rect metal1 $diffusion($k)-0.13 4.83 $diffusion($k)+0.13 5.87
}
rect metal1 1.28 4.83 7.42 5.13

# dummy gates to their outer diffusion: a dummy shorted on mirror is dropped by lvs, one gated by vddh is not
rect metal1 $diffusion(0)-0.13 13.73 $diffusion(0)+0.13 14.1
rect metal1 $diffusion(0)-0.13 13.94 $gate(0)+0.28 14.1
rect metal1 $diffusion(6)-0.13 13.73 $diffusion(6)+0.13 14.1
rect metal1 $gate(5)-0.28 13.94 $diffusion(6)+0.13 14.1

# inp along the top
foreach finger {1 4} {
    rect metal1 $gate($finger)-0.28 13.94 $gate($finger)+0.28 14.29
    via1 $gate($finger) 14.14
}
rect metal2 $gate(1)-0.15 14.04 $gate(4)+0.15 14.24

# inn along the bottom on metal3, clear of preamp_out
foreach finger {2 3} {
    rect metal1 $gate($finger)-0.28 5.32 $gate($finger)+0.28 5.66
    rect metal2 $gate($finger)-0.1 5.095 $gate($finger)+0.1 5.845
    via1 $gate($finger) 5.47
    via2 $gate($finger) 5.47
}
rect metal3 $gate(2)-0.15 5.37 $gate(3)+0.15 5.57

# shared tail
via1 $diffusion(2) 11.0
via1 $diffusion(4) 11.0
rect metal2 $diffusion(2)-0.15 10.85 $diffusion(4)+0.15 11.15

# preamp_out down to the mirror and the gain stage
via1 $diffusion(3) 6.2
rect metal2 4.25 1.25 4.45 6.35

# mirror pair, gain and their ring of substrate ties
device mirror_pair sg13_hv_nmos 2.415 1.4 w 1 l 0.45 nf 2 topc 1 botc 0
device gain sg13_hv_nmos 4.35 1.4 w 1 l 0.45 topc 1 botc 0
tap hvpsd hvpsc 0.86 0.08 1.22 2.92
tap hvpsd hvpsc 5.13 0.08 5.49 2.92
tap hvpsd hvpsc 0.86 2.56 5.49 2.92

# mirror: diode gates and drain up to the bus
rect metal1 1.435 2.04 3.035 2.34
via1 1.585 1.4
via1 1.585 2.19
via1 1.585 4.98
rect metal2 1.485 1.25 1.685 5.13
rect metal1 2.285 0.3 2.545 0.97
rect metal1 3.805 0.3 4.065 0.97

# preamp_out: mirror drain, gain gate, hold drain
rect metal1 4.145 2.04 4.555 2.34
via1 4.35 2.19
rect metal2 3.145 1.025 3.345 1.775
via1 3.245 1.4
via2 3.245 1.4
via2 4.35 1.4
rect metal3 3.095 1.3 6.035 1.5

# hold and clamps: preamp_out, vss, gain_out, vss
device clamps sg13_hv_nmos 7.13 1.75 w 0.3 l 0.45 nf 3 topc 1 botc 0
rect metal1 5.755 1.25 6.015 1.83
rect metal2 5.785 1.025 5.985 1.775
via1 5.885 1.4
via2 5.885 1.4
rect metal1 6.585 0.3 6.845 1.83
rect metal1 8.245 0.3 8.505 1.83
rect metal1 7.415 1.25 7.675 1.83
via1 7.545 1.4
rect metal2 7.445 1.25 7.645 2.7
via2 7.545 2.55

# awake_b to hold and clamp, release_hold to the other clamp
rect metal1 6.095 2.04 7.335 2.34
via1 6.6 2.19
rect metal2 6.5 2.04 6.7 4.55
via2 6.6 4.4
rect metal1 7.755 2.04 8.165 2.34
via1 7.96 2.19
rect metal2 7.86 2.04 8.06 5.0
via2 7.96 4.85
rect metal3 7.86 4.75 8.06 14.32

# stage-2 load, two fingers of 2u: gain_out, vddh, gain_out
device load sg13_hv_pmos 9.89 4.2 w 2 l 1 nf 2 topc 0 botc 1
rect metal1 8.72 2.9 11.06 3.06
rect metal1 9.74 2.76 10.04 3.06
via1 9.89 2.91
rect metal2 9.79 2.76 9.99 5.98
via2 9.89 5.83
rect metal1 9.76 5.13 10.02 5.58
via1 8.51 3.5
rect metal2 8.41 2.4 8.61 3.65
via2 8.51 2.55
via1 11.27 3.5
rect metal2 11.17 2.4 11.37 3.65
via1 11.27 2.55
via2 11.27 2.55

# gain_out
via1 4.765 1.6
rect metal2 4.665 1.45 4.865 2.7
via2 4.765 2.55
rect metal3 4.615 2.45 11.42 2.65
rect metal1 11.12 2.4 12.2 2.7

# lower row of inverters: hit, hitb, awake; source left, drain right
foreach {name x p_width n_width} {
    hit 12.2 0.8 0.6
    hit_b 13.6 1.0 0.5
    awake 15.0 1.0 0.5
} {
    device ${name}_p sg13_hv_pmos $x 3.2+$p_width/2 w $p_width l 0.4 topc 0 botc 1
    device ${name}_n sg13_hv_nmos $x 1.9-$n_width/2 w $n_width l 0.45 topc 1 botc 0
    rect metal1 $x-0.15 2.04 $x+0.15 3.06
    rect metal1 $x-0.52 3.13+$p_width $x-0.26 5.58
    rect metal1 $x-0.545 0.3 $x-0.285 1.97-$n_width
    via1 $x+0.39 3.2+$p_width/2
    via1 $x+0.415 1.9-$n_width/2
    rect metal2 $x+0.29 1.75-$n_width/2 $x+0.515 3.35+$p_width/2
}

# hit_h into hitb
rect metal2 12.49 2.4 12.95 2.7
via1 12.85 2.55
rect metal1 12.7 2.4 13.6 2.7

# awake_h into its inverter
rect metal1 14.4 2.4 15.0 2.7
via1 14.55 2.55
rect metal2 14.45 2.4 14.65 3.45
via2 14.55 3.3

# awake_b back to the clamps, clear of gain_out
rect metal2 15.29 3.7 15.515 4.55
via2 15.4 4.4
rect metal3 6.45 4.3 15.55 4.5

# awake_h up to the nand
rect metal3 10.6 3.2 14.7 3.4
via2 10.75 3.3
rect metal2 10.65 3.15 10.85 9.51

# well of both pmos rows, and the rails
rect nwell 7.74 2.58 19.56 9.32
# the lower rail and ring sides start 0.01 higher, so that the cell stays 15.75 tall with the release row
tap hvpsd hvpsc 0.86 0.08 19.65 0.44
rect metal1 0.86 0 19.65 0.5
tap hvnsd hvnsc 7.69 5.65 18.94 6.01
rect metal1 7.69 5.58 18.94 6.08
# upper rail of substrate ties 0.32 tall: the release row's nmos clear its pSD by 0.4, and its
# thick-oxide marker stays 0.86 wide
rect hvpsd 9.35 11.95 19.65 12.27
rect hvpsc 9.45 12.03 19.55 12.19
rect metal1 9.35 11.9 19.65 12.36
rect metal2 19.35 0 19.65 12.36
via1 19.5 0.25
via1 19.5 12.13

# nand3 of assist_run, awake_h, release_b
device nand_p sg13_hv_pmos 10.88 8.2 w 1 l 0.4 nf 3 topc 1 botc 0
device nand_n sg13_hv_nmos 10.88 10.77 w 1.5 l 0.45 nf 3 topc 0 botc 1
foreach x {10.075 10.88 11.685} {
    rect metal1 $x-0.15 8.84 $x+0.15 9.88
}
rect metal1 10.36 6.08 10.62 7.77
rect metal1 11.92 6.08 12.18 7.77
rect metal1 11.995 11.45 12.255 11.9
rect metal1 9.0 9.21 10.225 9.51
rect metal1 10.6 9.21 11.03 9.51
via1 10.75 9.36
via1 11.685 9.36

# hold_late
via1 9.71 8.3
via1 9.635 10.5
rect metal2 9.535 8.15 9.81 10.65
via2 9.71 8.3
rect metal2 11.17 7.925 11.37 8.675
via1 11.27 8.3
via2 11.27 8.3
rect metal3 9.56 8.2 13.7 8.4
via2 13.55 8.3
rect metal2 13.45 8.15 13.65 9.51
via1 13.55 9.36

# release ramp: switch and load share late_source, the load's second finger reaches it on metal2
device late_switch sg13_hv_pmos 12.95 7.7 w 2 l 0.4 topc 1 botc 0
device late_load sg13_hv_pmos 14.72 7.7 w 2 l 1 nf 2 topc 0 botc 1
device late_reset sg13_hv_nmos 14.305 10.17 w 0.3 l 0.45 topc 0 botc 1
device late_dummy sg13_hv_nmos 15.65 10.52 w 1 l 0.45 topc 1 botc 0
rect metal1 12.43 6.08 12.69 6.77
rect metal1 12.77 8.84 13.13 9.58
rect metal1 12.77 9.14 14.51 9.58
rect metal1 14.1 9.58 14.51 9.88
rect metal1 13.76 10.25 14.02 11.9
rect metal1 15.935 10.95 16.195 11.9
rect metal1 15.445 11.16 16.195 11.32
rect metal1 14.59 10.09 15.36 10.45

# pload to the ramp load
rect metal1 13.55 6.4 15.89 6.56
rect metal1 13.65 6.26 13.95 6.56
via1 13.8 6.41
rect metal2 13.7 5.68 13.9 6.56
via2 13.8 5.83
rect metal3 9.74 5.73 13.95 5.93

# late_source
via1 13.34 7.1
via1 16.1 7.1
rect metal2 13.24 7.0 16.2 7.2

# late_ramp into the first release inverter
via1 14.72 8.3
via1 14.72 10.3
rect metal2 14.62 8.15 14.82 10.45
rect metal2 14.62 9.21 15.1 9.51
via1 15.0 9.36
rect metal1 14.85 9.21 17.0 9.51

# upper row of inverters: late_hb, late_h
foreach {name x p_width n_width} {
    late 17.0 0.8 0.6
    late_b 18.4 1.0 0.5
} {
    device ${name}_p sg13_hv_pmos $x 8.7-$p_width/2 w $p_width l 0.4 topc 1 botc 0
    device ${name}_n sg13_hv_nmos $x 10.02+$n_width/2 w $n_width l 0.45 topc 0 botc 1
    rect metal1 $x-0.15 8.84 $x+0.15 9.88
    rect metal1 $x-0.52 6.08 $x-0.26 8.77-$p_width
    rect metal1 $x-0.545 9.95+$n_width $x-0.285 11.9
    via1 $x+0.39 8.7-$p_width/2
    via1 $x+0.415 10.02+$n_width/2
    rect metal2 $x+0.29 8.55-$p_width/2 $x+0.515 10.17+$n_width/2
}
rect metal2 17.29 9.21 17.75 9.51
via1 17.65 9.36
rect metal1 17.5 9.21 18.4 9.51

# release row above the upper rail: assist_b, release_hold and release_b inverters, pmos as
# two fingers of 0.5u so that the row's well ends level with the pair well
rect nwell 8.0 13.82 14.68 15.56
foreach {name x} {
    release_b 9.44
    release_hold 11.0
    assist 12.56
} {
    device ${name}_p sg13_hv_pmos $x 14.69 w 0.5 l 0.4 nf 2 topc 0 botc 1
    rect metal1 $x-0.57 14.14 $x+0.57 14.3
    via1 $x 14.69
}
device release_b_n sg13_hv_nmos 9.855 12.95 w 0.5 l 0.45 topc 1 botc 0
device release_hold_n sg13_hv_nmos 11.94 12.85 w 0.3 l 1.5 topc 1 botc 0
device assist_n sg13_hv_nmos 13.805 12.95 w 0.5 l 0.45 topc 1 botc 0

# vddh over the top to the pair ring, vss down to the rail
foreach x {8.66 10.22 11.78 13.34} {
    rect metal1 $x-0.13 14.51 $x+0.13 15.37
}
rect metal1 7.72 15.07 16.11 15.37
rect metal1 7.72 14.6 8.02 15.37
rect metal1 10.14 12.3 10.4 12.9
rect metal1 12.75 12.3 13.01 12.85
rect metal1 14.09 12.3 14.35 12.9

# assist_on_h
rect metal1 12.97 13.34 13.13 14.3
rect metal1 12.97 13.34 14.01 13.5

# assist_on_b: assist drains to the release_hold gates
via1 13.39 12.95
rect metal2 12.46 13.67 12.66 14.84
rect metal2 11.38 13.67 13.49 13.87
rect metal2 13.29 12.8 13.49 13.87
rect metal1 11.33 13.14 11.63 14.3
via1 11.48 13.77

# release_hold: drains to the release_b gates, and down over the pair ring to the clamp, on metal3
# where no track crosses
rect metal1 10.87 12.57 11.13 12.93
via1 11.0 12.75
rect metal2 10.9 12.6 11.1 14.84
rect metal1 9.65 13.34 10.06 14.3
via1 9.9 13.77
rect metal2 9.8 13.67 11.1 13.87
rect metal1 8.2 14.14 8.9 14.3
rect metal1 8.2 14.11 8.5 14.33
via1 8.35 14.22
via2 7.96 14.22
rect metal2 7.86 14.07 8.45 14.37

# release_b: drains down to the nand
via1 9.44 12.95
rect metal2 9.34 12.19 9.54 14.84
rect metal2 9.34 12.19 11.785 12.39
rect metal2 11.585 9.21 11.785 12.39

# run delay to the right of the release row: the assist_h inverter shares a source with the
# assist inverter on both rows, and the well tap sits between it and the long pmos. The long
# pmos keeps its own diffusion, since a source shared with the 0.5u fingers breaks Gat.d.
rect nwell 14.68 13.82 19.63 15.56
device run_delay_b_p sg13_hv_pmos 14.12 14.69 w 0.5 l 0.4 nf 2 topc 0 botc 1
device run_delay_p sg13_hv_pmos 17.42 14.69 w 0.3 l 2.5 topc 0 botc 1
device run_delay_b_n sg13_hv_nmos 14.635 12.95 w 0.5 l 0.45 topc 1 botc 0
device run_delay_n sg13_hv_nmos 16.6 12.95 w 0.5 l 0.45 nf 2 topc 1 botc 0
tap hvnsd hvnsc 15.26 14.44 15.62 14.94
rect metal1 14.77 14.51 15.03 15.37
rect metal1 15.29 14.47 15.59 15.37
rect metal1 15.85 14.61 16.11 15.37
foreach x {15.77 17.43} {
    rect metal1 $x-0.13 12.3 $x+0.13 12.9
}

# assist_h, and the bar that joins the two gates of its pmos
rect metal1 13.55 14.14 14.69 14.3
rect metal1 14.5 13.34 14.69 14.3

# assist_slow_b: drains to the gates of the long pmos and its nmos
via1 14.12 14.69
via1 15.05 12.95
via1 15.65 13.75
rect metal2 14.02 13.6 14.22 14.84
rect metal2 14.02 13.6 15.75 13.9
rect metal2 14.95 12.8 15.15 13.9
rect metal1 15.5 13.34 17.22 13.5
rect metal1 15.5 13.34 15.8 13.9
rect metal1 16.81 13.34 17.07 14.4

# assist_run: drains, then over the upper rail on metal3 to the nand
rect metal1 18.73 14.61 19.31 14.77
rect metal1 19.05 12.85 19.31 14.77
via1 19.18 13.0
via1 16.6 12.95
rect metal2 16.5 12.85 19.28 13.05
rect metal2 16.5 10.95 16.7 13.1
via2 16.6 11.1
rect metal3 9.975 11.0 16.75 11.2
via2 10.125 11.1
rect metal2 10.025 9.21 10.225 11.25
rect metal1 10.2 9.21 10.3 9.51
via1 10.125 9.36

# ports
label_port inp metal2 4.35 14.14
label_port inn metal3 4.35 5.47
label_port tail metal2 4.35 11.0
label_port pload metal3 11.5 5.83
label_port awake_h metal3 12.5 3.3
label_port assist_on_h metal1 13.4 13.42
label_port assist_h metal1 14.6 13.8
label_port hit_h metal2 12.6 3.2
label_port hit_hb metal2 14.0 3.2
label_port late_h metal2 18.8 9.8
label_port late_hb metal2 17.4 9.9
label_port vddh metal1 12.0 5.83
label_port vss metal1 12.0 0.25

save kq_comp
gds write kq_comp.gds
quit -noprompt
