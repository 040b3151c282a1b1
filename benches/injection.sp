* catchpulse injection bench: test pulses through inject at the corner's C_inj

.include circuits/channel.sp
.include benches/fixture.inc

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel

* detector pulse for the reference amplitude, off unless qdet is set
.param qdet=0 tdet=25u
.param idet={qdet*1.602176634e-19/5e-9}
Idet    in 0 PWL(0 0 {tdet} 0 {tdet+1n} {idet} {tdet+5n} {idet} {tdet+6n} 0)

* C_inj of the corner from the kit's model, four units like the block's
Vcinj   cinj 0 dc 0 ac 1
XCm1    cinj 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XCm2    cinj 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XCm3    cinj 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XCm4    cinj 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* C_inj at 1 MHz
ac lin 1 1meg 1meg
let cinj_f = abs(imag(i(vcinj))) / (2 * pi * 1meg)
let cinj_ff = cinj_f * 1e15
print cinj_ff
let vtp_high = 1500 * 1.602176634e-19 / cinj_f
let vtp_low = 600 * 1.602176634e-19 / cinj_f
set vtphigh = "$&vtp_high"
set vtplow = "$&vtp_low"
destroy all

* tp_en toggled at tp = 0 V, on then off
save v(hit) v(out)
alterparam tpen0=0
alterparam tpen=1
alterparam tpen_at=10u
reset
tran 1n 30u 0 10n
wrdata inject_enable.txt v(hit) v(out)
destroy all
alterparam tpen0=1
alterparam tpen=0
reset
tran 1n 30u 0 10n
wrdata inject_disable.txt v(hit) v(out)
destroy all

* slow rise over 10 us, then a 5 ns fall: 1500 e-, 600 e- and 0.3 V
alterparam tpen0=1
alterparam tpen=1
alterparam tp_on=5u
alterparam tp_fall=25u
alterparam vtp=$vtphigh
reset
tran 1n 45u 0 10n
wrdata inject_high.txt v(hit) v(out)
destroy all
alterparam vtp=$vtplow
reset
tran 1n 45u 0 10n
wrdata inject_low.txt v(hit) v(out)
destroy all
alterparam vtp=0.3
reset
tran 1n 45u 0 10n
wrdata inject_full.txt v(hit) v(out)
destroy all

* detector pulse of 1500 e- with tp_en high and tp at rest
alterparam vtp=0
alterparam qdet=1500
reset
tran 1n 45u 0 10n
wrdata inject_detector.txt v(hit) v(out)
.endc

.end
