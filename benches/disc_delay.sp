* catchpulse discriminator delay bench: 10 mV overdrive step at out to hit

.include circuits/discriminator.sp

Xdiscriminator out vth trimp trimn ibias_disc hit vdd 0 discriminator

* ----------------------------------------------------------------------------
* Supply, bias and periphery
* ----------------------------------------------------------------------------

.param isinkp=135n isinkn=135n
.param out_from=0.74 out_to=0.94 hold=10u edge=200u

Vdd    vdd   0 {vdd}
Ehalf  half  0 vdd 0 0.5
Idisc  vdd   ibias_disc 120n
Vth    vth_drv 0 0.84
Rth    vth_drv vth 10k

* trim DAC outputs as ideal sinks
Isinkp trimp 0 {isinkp}
Isinkn trimn 0 {isinkn}

* out held, then ramped (trip point) or stepped (delay)
Vout   out_drv 0 PWL(0 {out_from} {hold} {out_from} {hold+edge} {out_to})
Rout   out_drv out 10k

* next stage on its own supply
Vload  vdd_load 0 {vdd}
Xload  hit 0 0 vdd_load vdd_load hit_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Trip point and delay at each split
* ----------------------------------------------------------------------------

* A DC sweep under the sign-off's compatibility mode starts every point with
* gmin stepping, so the trip point is found on a 1 mV/us ramp instead, which
* leaves it under 0.1 mV late. Each split then steps out from 20 mV below its
* own trip point to 10 mV above it.

.control
set num_threads=1
save v(out) v(hit) v(half)

* sinks of trimp and trimn at each split: balanced, then the DAC's end codes 0 and 15
let sinkp = vector(3)
let sinkn = vector(3)
let sinkp[0] = 135e-9
let sinkn[0] = 135e-9
let sinkp[1] = 0
let sinkn[1] = 270e-9
let sinkp[2] = 270e-9
let sinkn[2] = 0
let trips = vector(3)
let delays = vector(3)
let valid = vector(3)

* Results go to the constant plot, because each reset and tran starts a new
* plot in which the vectors of the last one are no longer found.
foreach split 0 1 2
  let sink_p = const.sinkp[$split]
  let sink_n = const.sinkn[$split]
  alterparam isinkp = $&sink_p
  alterparam isinkn = $&sink_n

  * trip point on the ramp
  alterparam out_from = 0.74
  alterparam out_to = 0.94
  alterparam edge = 200u
  reset
  tran 10n 210u 0 50n
  let trip = 0
  meas tran trip find v(out) when v(hit)=v(half) rise=1
  let trip_ok = v(hit)[0] lt 0.5*v(vdd)[0] and trip gt 0.745 and trip lt 0.935
  let step_from = trip - 0.02
  let step_to = trip + 0.01
  let step_half = trip - 0.005
  set trip_v = "$&trip"
  set trip_found = "$&trip_ok"
  set step_half_v = "$&step_half"
  alterparam out_from = $&step_from
  alterparam out_to = $&step_to
  alterparam edge = 1n

  * step from 20 mV below the trip point to 10 mV above it
  reset
  tran 0.1n 12u 0 1n
  let step_mid = 0
  let hit_rise = 0
  meas tran step_mid when v(out)=$step_half_v rise=1
  meas tran hit_rise when v(hit)=v(half) rise=1
  meas tran hit_end find v(hit) at=12u
  let step_ok = v(hit)[0] lt 0.5*v(vdd)[0] and step_mid gt 9.9u and hit_rise gt step_mid and hit_end gt 0.5*v(vdd)[0]

  if $trip_found and step_ok
    let const.valid[$split] = 1
    let const.trips[$split] = $trip_v
    let const.delays[$split] = (hit_rise - step_mid)*1e9
  else
    echo "split $split: no trip point inside the ramp, or no clean step response"
  end
end

* no figure unless every split tripped once, low before the step and high after
setplot const
if valid[0] & valid[1] & valid[2]
  let delay_ns = delays[0]
  let delay_trip_low_ns = delays[1]
  let delay_trip_high_ns = delays[2]
  let trip_mv = trips[0]*1e3
  let trip_low_mv = trips[1]*1e3
  let trip_high_mv = trips[2]*1e3
  print delay_ns
  print delay_trip_low_ns
  print delay_trip_high_ns
  print trip_mv
  print trip_low_mv
  print trip_high_mv
end
.endc

.end
