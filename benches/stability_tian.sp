* catchpulse stability bench: loop gains by double injection on the schematic

.include circuits/channel.sp
.include benches/fixture.inc

* channel built from its blocks, with a probe at each loop's cut
Xcsa           in csa_out ibias_csa vdd 0 csa
Xfeedback      in out pair x comp vref ibias_fb vdd 0 feedback
Xdiscriminator out vth trimp trimn ibias_disc hit vdd 0 discriminator
Xtrim_dac      trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd 0 trim_dac

* intact channel beside it, to show the probes leave the operating point alone
Xintact  intact_in intact_out intact_hit vref vth intact_csa intact_fb intact_disc intact_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel
Cintact  intact_in 0 50f
Iintact  intact_in 0 {ileak}
Iicsa    vdd intact_csa  {ibias_csa}
Iifb     vdd intact_fb   {ibias_fb}
Iidisc   vdd intact_disc {ibias_disc}
Iidac    vdd intact_dac  {ibias_dac}

* amplifier loop, cut at the amplifier output
Vprobe_amplifier csa_out out  dc 0 ac 0
Iprobe_amplifier 0 csa_out    dc 0 ac 0

* discharge loop, cut at the gate of the pair
Vprobe_discharge out pair     dc 0 ac 0
Iprobe_discharge 0 out        dc 0 ac 0

* leakage loop, cut at the gate of the compensation source
Vprobe_leakage   x comp       dc 0 ac 0
Iprobe_leakage   0 x          dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_shift_mv = (v(out) - v(intact_out))*1e3
print out_shift_mv

* amplifier loop, voltage then current injection
alter vprobe_amplifier ac = 1
ac dec 20 1 10g
alter vprobe_amplifier ac = 0
alter iprobe_amplifier ac = 1
ac dec 20 1 10g
alter iprobe_amplifier ac = 0
let vleft1 = ac1.v(csa_out)
let vright1 = ac1.v(out)
let iprobe1 = ac1.i(vprobe_amplifier)
let vleft2 = ac2.v(csa_out)
let vright2 = ac2.v(out)
let iprobe2 = ac2.i(vprobe_amplifier)
wrdata tian_amplifier.txt vleft1 vright1 iprobe1 vleft2 vright2 iprobe2

* discharge loop, voltage then current injection
alter vprobe_discharge ac = 1
ac dec 20 1 10g
alter vprobe_discharge ac = 0
alter iprobe_discharge ac = 1
ac dec 20 1 10g
alter iprobe_discharge ac = 0
let vleft1 = ac3.v(out)
let vright1 = ac3.v(pair)
let iprobe1 = ac3.i(vprobe_discharge)
let vleft2 = ac4.v(out)
let vright2 = ac4.v(pair)
let iprobe2 = ac4.i(vprobe_discharge)
wrdata tian_discharge.txt vleft1 vright1 iprobe1 vleft2 vright2 iprobe2

* leakage loop, voltage then current injection
alter vprobe_leakage ac = 1
ac dec 20 1 10g
alter vprobe_leakage ac = 0
alter iprobe_leakage ac = 1
ac dec 20 1 10g
alter iprobe_leakage ac = 0
let vleft1 = ac5.v(x)
let vright1 = ac5.v(comp)
let iprobe1 = ac5.i(vprobe_leakage)
let vleft2 = ac6.v(x)
let vright2 = ac6.v(comp)
let iprobe2 = ac6.i(vprobe_leakage)
wrdata tian_leakage.txt vleft1 vright1 iprobe1 vleft2 vright2 iprobe2

.endc

.end
