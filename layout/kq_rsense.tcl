cellname rename (UNNAMED) kq_rsense

# three equal strips in one substrate ring, the outer two dummies
box 0 0 0 0
magic::gencell sg13g2::rppd R1 w 5 l 5.45 nx 3 bar 0 guard 1
select clear

# dummy ends to the ring
foreach {left bottom right top} {
    2.9 6.8 3.2 7.4
    13.9 6.8 14.2 7.4
    2.9 0.05 3.2 0.65
    13.9 0.05 14.2 0.65
} {
    box ${left}um ${bottom}um ${right}um ${top}um
    paint metal1
}

# ports on the middle strip's terminals and the ring
box 6.11um 6.495um 10.97um 6.865um
label anode c metal2
port make
box 6.11um 0.565um 10.97um 0.935um
label sense_low c metal2
port make
box -0.08um 2um 0.08um 3um
label vss c metal1
port make

save kq_rsense
gds write kq_rsense.gds
quit -noprompt
