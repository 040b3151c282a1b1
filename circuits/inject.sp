* ============================================================================
* inject.sp    test-pulse injection capacitor and its switches
* ============================================================================

* Electrons are injected on the falling edge of tp. tp rests at 0 V, where
* tp_en may change, so the bottom plates move only when tp does.

.subckt inject in tp tp_en vdd vss

* ----------------------------------------------------------------------------
* C_inj, four units of about 2.65 fF
* ----------------------------------------------------------------------------

* Four instances, so that their mismatch draws average to 1.4 %.
XC1  in  bot  sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2  in  bot  sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3  in  bot  sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4  in  bot  sky130_fd_pr__cap_mim_m3_1 W=1 L=1

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* transmission gate to tp, C_inj settles in well under 1 ns
XTn  bot  tp_en   tp   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ about 5 kOhm near 0 V
XTp  bot  tp_en_b tp   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4  ps=2.4  $ carries the top of a 0.5 V swing

* hold switch
* C_inj must stay a plain capacitance on in up to 10 GHz, where the stability
* bench reads the input capacitance of the dead loops: at W = 1 um, about
* 0.9 kOhm of hold resistance took 3 fF of it away at 10 GHz. A low hold
* resistance also keeps the bottom plates still while tp moves.
XH   bot  tp_en_b vss  vss sky130_fd_pr__nfet_01v8 W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ about 150 Ohm, four 1.5 um fingers

* enable complement
XIp  tp_en_b tp_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.3024 as=0.3024 pd=2.4  ps=2.4  $ logic
XIn  tp_en_b tp_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56 $ logic

.ends inject
