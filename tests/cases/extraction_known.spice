* core, flat extracted netlist with known wiring sums
.subckt core in out vref ibias_csa ibias_fb vdd vss
X0 in out sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X1 xfeedback_x xfeedback_pair xfeedback_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 in vref xfeedback_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=1
X3 xcsa_d in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=10 l=1
Cw0 in out 0.12f
Cw1 out in 1.1e-16
Cw2 in vss 1.5f
Cw3 vdd in 4e-16
Cw4 xcsa_d in 0.25f
Cw5 out vss 3.3f
Cw6 xfeedback_pair out 250e-18
Cw7 xfeedback_tail vss 1.1f
Cw8 vss xfeedback_tail 6e-16
Cw9 xfeedback_tail xfeedback_x 0.05f
Cw10 vdd vss 10f
.ends core
