* catchpulse trim DAC bench: differential nonlinearity over the 16 codes

Xtrim_dac trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd 0 trim_dac

* ----------------------------------------------------------------------------
* Supply, bias and outputs
* ----------------------------------------------------------------------------

Vdd  vdd   0 {vdd}
Idac vdd   ibias_dac 12n
Vp   trimp 0 0.6
Vn   trimn 0 0.6

* ----------------------------------------------------------------------------
* Code counter through 10 kOhm
* ----------------------------------------------------------------------------

* The code steps by one every window, 0 to 15, so bit k toggles every 2^k
* windows. One transient keeps the sample's mismatch draw for every code.
.param window=2u edge=2n
.csparam window={window}
Vt0  trim0_drv 0 PULSE(0 {vdd} {window}   {edge} {edge} {window-edge}   {2*window})
Vt1  trim1_drv 0 PULSE(0 {vdd} {2*window} {edge} {edge} {2*window-edge} {4*window})
Vt2  trim2_drv 0 PULSE(0 {vdd} {4*window} {edge} {edge} {4*window-edge} {8*window})
Vt3  trim3_drv 0 PULSE(0 {vdd} {8*window} {edge} {edge} {8*window-edge} {16*window})
Rt0  trim0_drv trim0 10k
Rt1  trim1_drv trim1 10k
Rt2  trim2_drv trim2 10k
Rt3  trim3_drv trim3 10k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Trapezoidal integration leaves the edge current of the switch gates ringing
* in the output current, about 90 nA from step to step, so gear is used.
.option method=gear

* The current into trimp less the current into trimn is taken at the middle
* and at the end of each window, so the post script can check that it settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vp) i(Vn)
let stop = 16*window
let most = window/20
tran 10n $&stop 0 $&most
linearize i(Vp) i(Vn)
let idiff = i(Vn) - i(Vp)
let settling = vector(16)
let current = vector(16)
let code = 0
while code < 16
  let settling[code] = idiff[floor((code + 0.5)*window/10n + 0.5)]
  let current[code] = idiff[floor((code + 0.95)*window/10n + 0.5)]
  let code = code + 1
end
set currents = $curplot
setplot new
let code = vector(16)
let settling = {$currents}.settling
let current = {$currents}.current
setscale code
wrdata dac_dnl.txt settling current
.endc

.end
