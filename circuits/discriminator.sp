* ============================================================================
* discriminator.sp    pair preamplifier and inverter comparator
* ============================================================================

* NMOS input because the pfet_01v8 |V_T| is near 1 V. A PMOS pair at 0.85 V
* common mode would need its tail above the supply, while the NMOS tail sits
* at 0.20 to 0.30 V over the corners and both mirror nodes stay above 0.5 V,
* which keeps the trim sinks saturated at 1.7 V and -20 C.
*
* trimp is the preamplifier output and trimn the mirror diode node. Current
* sunk from trimp raises the trip point by I/gm, current sunk from trimn
* lowers it.

.subckt discriminator out vth trimp trimn ibias_disc hit vdd vss

* ----------------------------------------------------------------------------
* Bias, 120 nA reference and 1:5 tail
* ----------------------------------------------------------------------------

XMB  ibias_disc ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IC 0.52, gm/ID 19.3
XMT1 tail       ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail       ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail       ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail       ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 tail       ibias_disc vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

XM1  trimn out   tail vss sky130_fd_pr__nfet_01v8 W=4    L=1 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ IC 0.08, gm/ID 23.0
XM2  trimp vth   tail vss sky130_fd_pr__nfet_01v8 W=4    L=1 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ IC 0.08, gm/ID 23.0

* mirror load
* L = 4 um halves the mirror's share of the trip-point spread, which was the
* largest in the discriminator (4.9 to 3.3 mV rms over 30 samples at tt).
XM3  trimn trimn vdd  vdd sky130_fd_pr__pfet_01v8 W=1    L=4 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ IC 0.9, gm/ID 9.2
XM4  trimp trimn vdd  vdd sky130_fd_pr__pfet_01v8 W=1    L=4 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ IC 0.9, gm/ID 9.2

* output clamp
* Below the trip point the diode takes the pair's deficit, so trimp idles
* 0.2 V under the first inverter's trip. Without it the output idles near
* the tail, 0.7 V under the trip, and misses short pulses.
XMC  trimp trimp vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IC 0.016 at the trip, 0.29 idle

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------

* first inverter, starved at 60 nA
* The PMOS is about four times stronger than the clamp at the same gate
* voltage, so the inverter trips while the clamp still carries about 17 nA.
* This lowers the trip point by 2 to 3 mV at every code and corner.
XI1P hitb  trimp      vdd    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IC 0.03, gm/ID 16.1
XI1N hitb  trimp      starve vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ IC 0.05, gm/ID 24.4
XI1S starve ibias_disc vss   vss sky130_fd_pr__nfet_01v8 W=0.5  L=4    nf=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ IC 0.62, gm/ID 18.5

* second inverter, logic
XI2P hit   hitb       vdd    vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
XI2N hit   hitb       vss    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic

.ends discriminator
