* ============================================================================
* periphery.inc    sensor, supply, biases and periphery references
* ============================================================================

.param vref=0.8 vthoff=33m
.param ibias_csa=320n ibias_fb=4n ibias_disc=120n ibias_dac=12n

* supply and bias references, all drawn from vdd
* Only the startup bench lowers ramp_from, to ramp the supply from 0 V, and
* only the behaviour bench steps the supply by vdd_step, with a 1 ns edge.
.param ramp_from=1 ramp_time=10u
.param vdd_step=0 vdd_step_at=1
Vdd     vdd  0 PWL(0 {ramp_from*vdd}        {ramp_time} {vdd}
+                  {vdd_step_at} {vdd}    {vdd_step_at+1n} {vdd+vdd_step})
Ics     vdd  ibias_csa  PWL(0 {ramp_from*ibias_csa}  {ramp_time} {ibias_csa})
Ifb     vdd  ibias_fb   PWL(0 {ramp_from*ibias_fb}   {ramp_time} {ibias_fb})
Idisc   vdd  ibias_disc PWL(0 {ramp_from*ibias_disc} {ramp_time} {ibias_disc})
Idac    vdd  ibias_dac  PWL(0 {ramp_from*ibias_dac}  {ramp_time} {ibias_dac})

* references through 10 kOhm
* vth stays at vref + vthoff unless a bench ramps it to find a DC trip point.
.param vth_from={vref+vthoff} vth_to={vref+vthoff} vth_hold=2u vth_ramp=200u
Vref    vref_drv 0 {vref}
Rref    vref_drv vref 10k
Vth     vth_drv  0 PWL(0 {vth_from} {vth_hold} {vth_from} {vth_hold+vth_ramp} {vth_to})
Rth     vth_drv  vth  10k

* sensor, 50 fF with leakage
Csensor in 0 50f
Ileak   in 0 {ileak}

* test-pulse line
* tp starts at vtp0, rises to vtp over tp_rise from tp_on, and falls to 0 V
* in 5 ns at tp_fall, which injects C_inj vtp of electrons while tp_en is
* high. It rests at 0 V unless a bench moves it.
.param vtp0=0 vtp=0 tp_on=1 tp_rise=10u tp_fall=2
Vtp     tp_drv 0 PWL(0 {vtp0} {tp_on} {vtp0} {tp_on+tp_rise} {vtp} {tp_fall} {vtp} {tp_fall+5n} 0)
Rtp     tp_drv tp 1k
