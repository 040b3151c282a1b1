* ============================================================================
* tot_osc.sp    current-starved ring oscillator with a phase-safe stop
* ============================================================================

* Three stages, with only the pull-downs starved. Every node falls at the
* starving current and rises through its PMOS, so the period is about three
* starved falls and follows the column's reference over the corners. Each
* starving branch is two units of W = 0.5 um, L = 0.5 um on ibias_osc, and
* the foot diode is 100 such units in series, so a branch carries about 230
* times the reference (227 to 237 over the corners, both sides being built
* of the same unit). A branch conducts only while its stage
* switches, so a stopped ring draws leakage alone and needs no local bias.
*
* en reaches the NAND through a set-reset latch. en sets run at once, but run
* clears only while clk is high. n1 is then fully high, so clearing run only
* lifts n0 early and clk falls after a full high phase. The ring rests with
* n0 high, n1 low and clk low. n2 starts to rise about 0.3 ns before the
* window closes, but n0 is still above 1.7 V when it does, so a stop at the
* window's end leaves no step on n0 that stage 1 could see.

.subckt tot_osc en clk ibias_osc vddd vssd

* ----------------------------------------------------------------------------
* Stage 0, NAND of run and n2
* ----------------------------------------------------------------------------

XP0A n0    run       vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XP0B n0    n2        vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XS0A n0    ibias_osc s0    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XS0B n0    ibias_osc s0    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XN0A s0    n2        m0    vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XN0B m0    run       vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* ----------------------------------------------------------------------------
* Stages 1 and 2
* ----------------------------------------------------------------------------

* The starving device sits between the output and the switch. Below the
* switch its drain would share charge with the output at every fall, and the
* ring would run at a small swing near 1 GHz.
XP1  n1    n0        vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XS1A n1    ibias_osc s1    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XS1B n1    ibias_osc s1    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XN1  s1    n0        vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

XP2  n2    n1        vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XS2A n2    ibias_osc s2    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XS2B n2    ibias_osc s2    vssd sky130_fd_pr__nfet_01v8 W=0.5  L=0.5  nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 1.0, gm/ID 16
XN2  s2    n1        vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* ----------------------------------------------------------------------------
* Output, clk follows n1 through two inverters
* ----------------------------------------------------------------------------

XIP  n1b   n1        vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XIN  n1b   n1        vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XCP  clk   n1b       vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XCN  clk   n1b       vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XKP  clkb  clk       vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XKN  clkb  clk       vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* ----------------------------------------------------------------------------
* Stop latch, runb = not (en or run and clkb)
* ----------------------------------------------------------------------------

XLN1 runb  en        vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XLN2 runb  run       w1    vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XLN3 w1    clkb      vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XLP1 w2    en        vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XLP2 runb  run       w2    vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XLP3 runb  clkb      w2    vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

XRP  run   runb      vddd  vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XRN  run   runb      vssd  vssd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

* ----------------------------------------------------------------------------
* Wire loads, estimates until the ring is drawn
* ----------------------------------------------------------------------------

CW0  n0    vssd 0.3f
CW1  n1    vssd 0.3f
CW2  n2    vssd 0.3f
CWR  run   vssd 0.3f
CWC  clk   vssd 1f

.ends tot_osc
