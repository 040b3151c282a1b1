* ============================================================================
* threshold_netlist.sp    stand-in blocks for the threshold search
* ============================================================================

* Ideal integrator with a 1 us discharge, about 50 uV/e-
.subckt core in out vref ibias_csa ibias_fb vdd vss
Eamp  out vss vref in 1e4
Cf    in  out 3.2f
Rf    in  out 312.5Meg
Rcsa  ibias_csa vss 1Meg
Rfb   ibias_fb  vss 1Meg
.ends core

* Threshold shift of 3.75 mV a code, zero at code 8
.subckt trim_dac trim0 trim1 trim2 trim3 shift ibias_dac vdd vss
Bshift shift vss V = 3.75m*(u(v(trim0)-v(vdd)/2) + 2*u(v(trim1)-v(vdd)/2)
+ + 4*u(v(trim2)-v(vdd)/2) + 8*u(v(trim3)-v(vdd)/2) - 8)
Rdac  ibias_dac vss 1Meg
.ends trim_dac

* 100 ns low-pass ahead of a comparator with a random offset
.subckt discriminator out vth shift hit ibias_disc vdd vss
Rlp   out  slow 100k
Clp   slow vss  1p
Bhit  hit  vss  V = v(vdd)/2*(1+tanh(2000*(v(slow)-v(vth)-v(shift)-disc_offset)))
Rdisc ibias_disc vss 1Meg
.ends discriminator

* Ideal injection: 10.6 fF to a plate that follows tp while tp_en is high
.subckt inject in tp tp_en vdd vss
Cinj   in    plate 10.6f
Bplate plate vss V = v(tp)*u(v(tp_en)-v(vdd)/2)
Rtp    tp    vss 1G
.ends inject
