* ============================================================================
* osc_foot.inc    ring bias at the column's foot
* ============================================================================

* The diode is a series stack of 100 units of the starving branches' device,
* W = 0.5 um and L = 0.5 um, so that the mirror ratio holds over the corners.
.subckt foot_ten top gate bottom
XF1  top gate x1     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2  x1  gate x2     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF3  x2  gate x3     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF4  x3  gate x4     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF5  x4  gate x5     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF6  x5  gate x6     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF7  x6  gate x7     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF8  x7  gate x8     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF9  x8  gate x9     0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF10 x9  gate bottom 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends foot_ten

.subckt foot gate bottom
XT1  gate gate y1     foot_ten
XT2  y1   gate y2     foot_ten
XT3  y2   gate y3     foot_ten
XT4  y3   gate y4     foot_ten
XT5  y4   gate y5     foot_ten
XT6  y5   gate y6     foot_ten
XT7  y6   gate y7     foot_ten
XT8  y7   gate y8     foot_ten
XT9  y8   gate y9     foot_ten
XT10 y9   gate bottom foot_ten
.ends foot

* The foot's reference is drawn from vddd, so it counts in the digital
* supply current of a one-pixel bench.
.param iref=6.5n
Iref   vddd ibias_osc {iref}
Cline  ibias_osc 0 100f
Xfoot  ibias_osc 0 foot
