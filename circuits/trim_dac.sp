* ============================================================================
* trim_dac.sp    4-bit binary-weighted current-steering trim DAC
* ============================================================================

* A bit at 1 steers its current to trimp, which raises the discriminator's
* trip point, so the threshold rises with the code. The differential current
* into the discriminator is (2 code - 15) x 12 nA.

.subckt trim_dac trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd vss

* ----------------------------------------------------------------------------
* Reference, 12 nA
* ----------------------------------------------------------------------------

XMR   ibias_dac ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 0.4, weak inversion

* ----------------------------------------------------------------------------
* Unit sources, 1 + 2 + 4 + 8
* ----------------------------------------------------------------------------

* 3 % current sigma per unit, V_DS,sat 0.08 V against at least 0.5 V on the
* discriminator's nodes

XU0a  sum0 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IC 0.4, weak inversion

XU1a  sum1 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1b  sum1 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XU2a  sum2 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2b  sum2 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2c  sum2 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2d  sum2 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XU3a  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3b  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3c  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3d  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3e  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3f  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3g  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3h  sum3 ibias_dac vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Steering switches, triode when on
* ----------------------------------------------------------------------------

XS0p  trimp trim0   sum0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IC 0.007 at 12 nA
XS0n  trimn trim0_b sum0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1p  trimp trim1   sum1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1n  trimn trim1_b sum1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2p  trimp trim2   sum2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2n  trimn trim2_b sum2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3p  trimp trim3   sum3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IC 0.07 at 96 nA
XS3n  trimn trim3_b sum3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Complement of each bit
* ----------------------------------------------------------------------------

XB0p  trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XB0n  trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
XB1p  trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1n  trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2p  trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2n  trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3p  trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3n  trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_dac
