* catchpulse core pulse bench: charge gain of the drawn core alone

.include circuits/discriminator.sp
.include circuits/trim_dac.sp
.include circuits/inject.sp
.include benches/fixture.inc

* core with the channel's own discriminator and trim DAC as its load
Xcore          in out vref ibias_csa ibias_fb vdd 0 core
Xdiscriminator out vth trimp trimn ibias_disc hit vdd 0 discriminator
Xtrim_dac      trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd 0 trim_dac
.include benches/pulse_train.inc

Xtrain in 0 pulse_train

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 1n 150u
wrdata pulse.txt v(out)
.endc

.end
