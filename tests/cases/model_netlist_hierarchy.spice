* model bench test netlist: the core as schematic blocks
.subckt csa in out ibias_csa vdd vss
XM1a a in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1
+ ad=0.87 as=0.87
XM4 out a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20
Cw_in in vss 1f
.ends csa
.subckt feedback in out pair x comp vref ibias_fb vdd vss
XCF in out sky130_fd_pr__cap_mim_m3_1 W=1 L=1
Cw_cf in out 0.2f
XMb in vref tail vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends feedback
.subckt core in out vref ibias_csa ibias_fb vdd vss
Xcsa in out ibias_csa vdd vss csa
Xfeedback in out out x x vref ibias_fb vdd vss feedback
.ends core
