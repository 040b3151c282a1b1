* catchpulse stability bench: closed-loop response of the intact channel

.include circuits/channel.sp
.include benches/fixture.inc

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel

* Every loop closes through in and out, so nothing inside the core is cut or
* named. The AC current is 1 A, so that v(in) and v(out) read in Ohm.
Iprobe 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 0.1 10g
wrdata transimpedance.txt v(out) v(in)
.endc

.end
