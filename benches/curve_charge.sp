* catchpulse curve_charge bench: peak, time over threshold and time walk against charge
* ============================================================================
* curve_charge.sp    datasheet charge sweep, 100 to 20000 e-
* ============================================================================

.include circuits/channel.sp
.include benches/fixture.inc

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel
.include benches/charge_train.inc

Xtrain in 0 charge_train

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(hit)
tran 1n 290u
wrdata charge.txt v(out) v(hit)
.endc

.end
