* core, with a card that is no capacitor, device or frame
.subckt core in out vdd vss
Cw0 in out 0.12f
Cw1 in vss 1.5f
Cw2 out vss
Cw3 xfeedback_tail vss 1f
.ends core
