* InGaAs SPAD bench model: 320 Ohm neutral zone, 2.0 pF junction, breakdown vbr
* below the cathode bias. A trigger above 0.5 V starts the avalanche, which then
* holds itself while its current exceeds the 50 uA latching current.

.subckt kq_spad anode cathode trigger vbr=20
cjunction cathode anode 2.0p
bavalanche cathode anode i = v(state) * max(v(cathode, anode) - {vbr}, 0) / 320

* latch
* the delayed copy breaks the algebraic loop of the state with itself
bstate state 0 v = ((v(trigger) > 0.5) || ((v(held) > 0.5) && (v(cathode, anode) - {vbr} > 320 * 50u))) ? 1 : 0
rhold state held 1k
chold held 0 5f
.ends kq_spad
