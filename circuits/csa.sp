* ============================================================================
* csa.sp    PMOS-input cascoded charge amplifier
* ============================================================================

.subckt csa in out ibias_csa vdd vss

* ----------------------------------------------------------------------------
* Amplifier branch, 3.3 uA
* ----------------------------------------------------------------------------

XM1  a    in   vdd  vdd sky130_fd_pr__pfet_01v8 W=12   L=0.25 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ IC 0.05, gm/ID 15.2
XM2  out  vcp  a    vdd sky130_fd_pr__pfet_01v8 W=4    L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ IC 0.21, L for gm ro 87
XM3  out  vcn  b    vss sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ IC 0.40, gm/ID 20

* load, ten units of the reference
XM4a b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ IC 16, gm/ID 5.1, half width for less load noise
XM4b b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4c b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4d b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4e b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4f b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4g b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4h b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4i b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4j b    vbn  vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Bias, 0.32 uA reference and two cascode branches of 0.15 uA
* ----------------------------------------------------------------------------

XM5  ibias_csa ibias_csa vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ load unit

* load gate filter
* The reference noise would reach the output ten times over through the load,
* so the gate line is filtered at about 100 kHz by a resistor of four
* devices in triode and a MOS capacitor.
XMf1 ibias_csa vdd  nf1  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf2 nf1       vdd  nf2  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf3 nf2       vdd  nf3  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMf4 nf3       vdd  vbn  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCf  vss       vbn  vss  vss sky130_fd_pr__nfet_01v8 W=10   L=10 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 0.7 pF

* PMOS cascode bias
XM6a vcp  ibias_csa n6   vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 15, half the unit current
XM6b n6   ibias_csa vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7  vcp  vcp       vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 4.5, V_SG 1.35 V

* NMOS cascode bias
XM8  vcn  vcp       vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 4.5
XM9a vcn  vcn       n9a  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 24, four segments put vcn at 1.05 V
XM9b n9a  vcn       n9b  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9c n9b  vcn       n9c  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9d n9c  vcn       vss  vss sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends csa
