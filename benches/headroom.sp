* catchpulse headroom bench: compensation source and pair device at the operating point

.include circuits/channel.sp
.include benches/fixture.inc

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel

* The replicas below copy the feedback block's devices and take the core's
* node voltages through unity buffers, so they load nothing and keep their
* own device names once the core is extracted. A series stack has no single
* vdsat, and the short pair device has DIBL, so each replica's saturation
* voltage is read from a drain ramp as the drain voltage V at which its
* current falls 2 % below the straight line through its currents at 2V and
* 3V. They must follow XMc, XMg0 to XMg9, XMa, XMb, XMt1 and XMt2.

* ----------------------------------------------------------------------------
* Core nets
* ----------------------------------------------------------------------------

* comp is tied to x at the core's level
Ecomp  comp_copy 0 xchannel.xcore.x 0 1
Ex     x_copy    0 xchannel.xcore.x 0 1
Ein    in_copy   0 in               0 1
Eout   out_copy  0 out              0 1

* ----------------------------------------------------------------------------
* Compensation source replica, drain at vdd minus the ramped V_SD
* ----------------------------------------------------------------------------

XRc  comp_drain comp_copy rcs vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMc
XRg0 rcs  0 rg1  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMg0 to XMg9
XRg1 rg1  0 rg2  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg2 rg2  0 rg3  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg3 rg3  0 rg4  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg4 rg4  0 rg5  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg5 rg5  0 rg6  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg6 rg6  0 rg7  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg7 rg7  0 rg8  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg8 rg8  0 rg9  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg9 rg9  0 vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vcomp_sd vdd comp_drain dc 0 pwl(0 0 100m {vdd})

* ----------------------------------------------------------------------------
* Pair replica, to rebuild the tail, which is no net of the core's level
* ----------------------------------------------------------------------------

XRa  x_copy  out_copy tail_copy 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMa
XRb  in_copy vref     tail_copy 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMb
XRt1a tail_copy ibias_fb rt1a 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMt1 and XMt2
XRt1b rt1a      ibias_fb rt1b 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt1c rt1b      ibias_fb rt1c 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt1d rt1c      ibias_fb rt1d 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt1e rt1d      ibias_fb 0    0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt2a tail_copy ibias_fb rt2a 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt2b rt2a      ibias_fb rt2b 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt2c rt2b      ibias_fb rt2c 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt2d rt2c      ibias_fb rt2d 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRt2e rt2d      ibias_fb 0    0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Pair device replica, drain at the tail plus the ramped V_DS
* ----------------------------------------------------------------------------

Etail  pair_source 0 tail_copy 0 1
XRs    pair_drain out_copy pair_source 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMa
Vpair_ds pair_drain pair_source dc 0 pwl(0 0 100m {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
echo "vdd = $&v(vdd)" > op.txt
echo "in = $&v(in)" >> op.txt
echo "comp = $&v(comp_copy)" >> op.txt
echo "x = $&v(x_copy)" >> op.txt
echo "tail = $&v(tail_copy)" >> op.txt

* In the compatibility mode that the sign-off sets, a DC sweep of this deck
* starts every point with gmin stepping and takes minutes, so the drains are
* ramped in a transient instead. At 18 V/s the replicas' charging currents
* stay under 1e-4 of their drain currents.
tran 100u 100m 0 100u
let comp_sd = v(vdd) - v(comp_drain)
let comp_current = -i(vcomp_sd)
let pair_ds = v(pair_drain) - v(pair_source)
let pair_current = -i(vpair_ds)
wrdata sweeps.txt comp_sd comp_current pair_ds pair_current
.endc

.end
