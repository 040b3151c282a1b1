* core, devices only
.subckt core in out vdd vss
X0 in out sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X1 out in xfeedback_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends core
