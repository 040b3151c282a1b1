* ============================================================================
* feedback.sp    transconductor feedback with leakage compensation
* ============================================================================

* long units, stacked because the kit's models end at L = 20 um
.subckt nlong100 d g s b
XS1 d  g n1 b sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2 n1 g n2 b sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3 n2 g n3 b sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4 n3 g n4 b sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5 n4 g s  b sky130_fd_pr__nfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nlong100

.subckt plong100 d g s b
XS1 d  g n1 b sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2 n1 g n2 b sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3 n2 g n3 b sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4 n3 g n4 b sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5 n4 g s  b sky130_fd_pr__pfet_01v8 W=0.5  L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends plong100

.subckt feedback in out pair x comp vref ibias_fb vdd vss

* ----------------------------------------------------------------------------
* Feedback capacitor and transconductor pair
* ----------------------------------------------------------------------------

XCF  in   out  sky130_fd_pr__cap_mim_m3_1 W=1 L=1                                               $ 2.65 fF at typical

* W = 2 um as two 1 um fingers: the kit's threshold mismatch grows fast below
* 1 um of width, and the pair's offset sets the baseline spread (6.1 mV rms
* with 0.5 um fingers, 3.3 mV with 1 um, 30 extracted cores at tt).
XMa  x    pair tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ IC 0.0025, gm/ID 28
XMb  in   vref tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ IC 0.0025, gm/ID 28

* ----------------------------------------------------------------------------
* Mirrors, units of I_fb/2 = 2 nA
* ----------------------------------------------------------------------------

XMr1 ibias_fb ibias_fb vss vss nlong100                                                         $ IC 0.60, gm/ID 17.5
XMr2 ibias_fb ibias_fb vss vss nlong100
XMt1 tail     ibias_fb vss vss nlong100
XMt2 tail     ibias_fb vss vss nlong100
XMn  vbp      ibias_fb vss vss nlong100

* source of I_fb/2 into X
XMp  vbp vbp vdd vdd plong100                                                                   $ IC 0.61, gm/ID 12.3
XMd  x   vbp vdd vdd plong100

* ----------------------------------------------------------------------------
* Leakage compensation
* ----------------------------------------------------------------------------

* A long source is no quieter where the shaper looks, because the gate
* capacitance of its segments grounds the inner nodes above 100 kHz and
* leaves the drain-end segment alone. A short source in weak inversion under
* a triode degeneration of ten segments gave 7 % less ENC at ss_hot.
XMc  in   comp cs  vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ IC 0.02 at 12 nA, gm/ID 17.5

* degeneration, gates on vss, 75 mV at 12 nA and typical
XMg0 cs   vss  ng1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.6 MOhm a segment
XMg1 ng1  vss  ng2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg2 ng2  vss  ng3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg3 ng3  vss  ng4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg4 ng4  vss  ng5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg5 ng5  vss  ng6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg6 ng6  vss  ng7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg7 ng7  vss  ng8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg8 ng8  vss  ng9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg9 ng9  vss  vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* C_X, about 3.6 pF
XCx1 vss  x    vss vss sky130_fd_pr__nfet_01v8 W=20 L=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCx2 vss  x    vss vss sky130_fd_pr__nfet_01v8 W=20 L=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up clamp
* X starts at 0 V and would take milliseconds to charge at I_fb/2, so while
* out sits near ground the sense node st rises and Mk3 pulls X up to about
* vdd - V_T. Once out leaves ground, Mk1 holds st low and Mk3 is off.
XMk1 st   out  vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate load on out
XMk2 st   vbp  vdd  vdd plong100
XMk3 vdd  st   x    vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends feedback
