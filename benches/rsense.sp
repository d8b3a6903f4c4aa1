kq_rsense: resistance at the avalanche current
isense 0 anode 2m
vlow sense_low 0 0
xdut anode sense_low 0 kq_rsense

.control
set num_threads=1
op
let sense_ohm = v(anode) / 2m
print sense_ohm
.endc
.end
