* core, with the MIM written as a capacitor card
.subckt core in out vdd vss
C0 in out sky130_fd_pr__cap_mim_m3_1 w=1 l=1
C1 in out 0.2f
C2 in vss 1f
C3 out vss 2f
C4 xfeedback_tail vss 1f
.ends core
