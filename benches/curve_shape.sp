* catchpulse curve_shape bench: output pulses of 1000 and 5000 e- for the datasheet
* ============================================================================
* curve_shape.sp    datasheet pulse shapes at each corner
* ============================================================================

.include circuits/channel.sp
.include benches/fixture.inc

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel
.include benches/shape_train.inc

Xtrain in 0 shape_train

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 1n 50u
wrdata shape.txt v(out)
.endc

.end
