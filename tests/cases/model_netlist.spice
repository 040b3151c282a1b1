* model bench test netlist: a flat core, as the extraction writes it
.subckt core in out vref ibias_csa ibias_fb vdd vss
X1 xcsa_a in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=3.3 as=0.9 ps=6.6 w=3 l=0.25
X2 vdd in xcsa_a vdd sky130_fd_pr__pfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=0.25
X3 out xcsa_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
X4 in out sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 in vref tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
X6 tail vref in vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
Cw1 in out 1.5e-16
Cw2 out in 0.5e-16
Cw3 in vss 8e-16
.ends core
.subckt discriminator out vth trimp trimn ibias_disc hit vdd vss
X1 trimn out tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends discriminator
