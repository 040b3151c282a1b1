* core, with 0.35 fF between in and out
.subckt core in out vdd vss
X0 in out sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Cw0 in out 0.2f
Cw1 out in 0.15f
Cw2 in vss 1f
Cw3 out vss 2f
Cw4 xfeedback_tail vss 1f
.ends core
