* core, with the pair's tail under another name
.subckt core in out vdd vss
Cw0 in out 0.12f
Cw1 in vss 1.5f
Cw2 out vss 3f
Cw3 xfeedback_source vss 1f
.ends core
