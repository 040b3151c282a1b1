* catchpulse oscillator bench: frequency, supply current, stop and runt sweep of tot_osc

* ----------------------------------------------------------------------------
* Column foot
* ----------------------------------------------------------------------------

.include osc_foot.inc

* ----------------------------------------------------------------------------
* Supplies and timing
* ----------------------------------------------------------------------------

.param on_main=10n off_main=130n
.param on_sweep=1 off_sweep=2

* The loads and the counter sit on vcells, so that only the ring and the
* foot's reference draw from vddd. vcorner carries the corner's vdd, which
* vddd must equal.
Vddd    vddd    0 {vddd}
Vsweep  vsweep  0 {vddd}
Vcells  vcells  0 {vddd}
Vcorner vcorner 0 {vdd}
Ehalf   half    0 vddd 0 0.5
Etenth  tenth   0 vddd 0 0.1
Eninety ninety  0 vddd 0 0.9

* ----------------------------------------------------------------------------
* Oscillator of the frequency, current and stop figures
* ----------------------------------------------------------------------------

* The foot's reference comes from vddd, so it counts in the supply current.
* Both oscillators share the line, as the pixels of a column do, and only
* one of them runs at a time.

Ven    en_drv 0 PWL(0 0 {on_main} 0 {on_main+100p} {vddd} {off_main} {vddd} {off_main+100p} 0)
Ren    en_drv en 1k
Xosc   en clk ibias_osc vddd 0 tot_osc

* load, one flip-flop clock pin, on its own supply
Xload  clk 0 0 0 vcells vcells load_q sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Oscillator of the runt sweep, with a 3-bit ripple counter as load
* ----------------------------------------------------------------------------

Vens   ens_drv 0 PWL(0 0 {on_sweep} 0 {on_sweep+100p} {vddd} {off_sweep} {vddd} {off_sweep+100p} 0)
Rens   ens_drv ens 1k
Xoscs  ens clks ibias_osc vsweep 0 tot_osc

* each stage toggles on the rise of the last one's Q_N, so the counter counts up
Vrst   rst_n 0 PWL(0 0 2n 0 2.1n {vddd})
Xcnt0  clks  qn0 rst_n 0 0 vcells vcells q0 qn0 sky130_fd_sc_hd__dfrbp_1
Xcnt1  qn0   qn1 rst_n 0 0 vcells vcells q1 qn1 sky130_fd_sc_hd__dfrbp_1
Xcnt2  qn1   qn2 rst_n 0 0 vcells vcells q2 qn2 sky130_fd_sc_hd__dfrbp_1

.control
set num_threads=1
save v(clk) v(en) v(half) v(tenth) v(ninety) v(vddd) v(vcorner) i(Vddd) v(clks) v(ens) v(q0) v(q1) v(q2)

* Results pass between runs in the constant plot, because each reset and
* tran starts a new plot in which the vectors of the last one are not found.
let main_ok = 0
let main_period = 0
let main_supply = 0
let figures = vector(7)
let stop_at = 0
let sim_end = 0
let sweep_start = 0
let sweep_period = 0
let readings = vector(13)
let edge_counts = vector(13)
let stop_times = vector(13)
let sweep_valid = vector(13)

* ----------------------------------------------------------------------------
* Running and stopping oscillator
* ----------------------------------------------------------------------------

tran 10p 140n 0 20p
let supply = v(vddd)[0]
let supply_ok = abs(v(vcorner)[0] - supply) lt 1e-6
meas tran en_rise when v(en)=v(half) rise=1
meas tran en_fall when v(en)=v(half) fall=1
meas tran rest_max max v(clk) from=1n to=en_rise
meas tran first_rise when v(clk)=v(half) rise=1
meas tran rise_3 when v(clk)=v(half) rise=3
meas tran rise_11 when v(clk)=v(half) rise=11
meas tran run_avg avg i(Vddd) from=rise_3 to=rise_11
meas tran edge_10 when v(clk)=v(tenth) rise=6
meas tran edge_90 when v(clk)=v(ninety) rise=6
meas tran fall_90 when v(clk)=v(ninety) fall=6
meas tran fall_10 when v(clk)=v(tenth) fall=6
meas tran last_fall when v(clk)=v(half) fall=last
let after_from = last_fall + 0.5n
meas tran after_max max v(clk) from=after_from to=140n
let period = (rise_11 - rise_3)/8

let edges_ok = edge_90 gt edge_10 and fall_10 gt fall_90 and edge_90 - edge_10 lt period/2 and fall_10 - fall_90 lt period/2
let const.main_ok = supply_ok and edges_ok and rest_max lt 0.1*supply and rise_11 lt en_fall and last_fall gt rise_11 and after_max lt 0.1*supply
let const.main_period = period
let const.main_supply = supply
let const.figures[0] = 1e-6/period
let const.figures[1] = -run_avg*1e6
let const.figures[3] = (last_fall - en_fall)*1e9
let const.figures[4] = (first_rise - en_rise)*1e9
let const.figures[5] = (edge_90 - edge_10)*1e12
let const.figures[6] = (fall_10 - fall_90)*1e12

* ----------------------------------------------------------------------------
* Idle current, a short run and then long steps once the ring has stopped
* ----------------------------------------------------------------------------

alterparam off_main = 20n
reset
tran 10p 1.4u 0 1n
meas tran idle_en_fall when v(en)=v(half) fall=1
let idle_from = idle_en_fall + 1u
let idle_to = idle_en_fall + 1.3u
meas tran idle_avg avg i(Vddd) from=idle_from to=idle_to
meas tran idle_clk max v(clk) from=idle_from to=idle_to
let const.figures[2] = -idle_avg*1e9
let const.main_ok = const.main_ok and idle_clk lt 0.1*const.main_supply

* ----------------------------------------------------------------------------
* Runt sweep, the fall of en stepped across one period in 12 steps
* ----------------------------------------------------------------------------

* The first run finds the third and fourth rising edges of the sweep's
* oscillator, whose early periods differ from the running one. The fall of
* en then steps from the one to the other in 13 points, so the reading must
* rise by exactly one across the sweep. The counter reads modulo 8 and every
* point runs 3 or 4 edges, so a reading compares with the edge count directly.
alterparam on_main = 1
alterparam off_main = 2
alterparam on_sweep = 5n
alterparam off_sweep = 60n
reset
tran 10p 40n 0 50p
meas tran sweep_rise_3 when v(clks)=v(half) rise=3
meas tran sweep_rise_4 when v(clks)=v(half) rise=4
let const.sweep_start = sweep_rise_3
let const.sweep_period = sweep_rise_4 - sweep_rise_3

foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  let const.stop_at = const.sweep_start + $step/12*const.sweep_period
  let const.sim_end = const.stop_at + const.sweep_period + 6n
  alterparam off_sweep = $&const.stop_at
  reset
  tran 10p $&const.sim_end 0 50p

  * rising crossings of vddd/2 on the sampled clk
  let high = v(clks) gt 0.5*const.main_supply
  let points = length(high)
  let later = high[1,points-1]
  let earlier = high[0,points-2]
  let edges = floor(mean(later gt earlier)*(points-1) + 0.5)

  meas tran ens_fall when v(ens)=v(half) fall=1
  meas tran clks_last when v(clks)=v(half) fall=last
  let after_from = clks_last + 0.5n
  meas tran clks_after max v(clks) from=after_from to=const.sim_end
  let read_at = const.sim_end - 0.5n
  meas tran bit0 find v(q0) at=read_at
  meas tran bit1 find v(q1) at=read_at
  meas tran bit2 find v(q2) at=read_at
  let lows = 0.1*const.main_supply
  let highs = 0.9*const.main_supply
  let between = (bit0 gt lows and bit0 lt highs) or (bit1 gt lows and bit1 lt highs) or (bit2 gt lows and bit2 lt highs)
  let reading = (bit0 gt highs) + 2*(bit1 gt highs) + 4*(bit2 gt highs)
  let clean = high[0] eq 0 and not between and edges le 7 and edges ge 1 and clks_last gt ens_fall and clks_after lt 0.1*const.main_supply

  if clean
    let const.sweep_valid[$step] = 1
    let const.readings[$step] = reading
    let const.edge_counts[$step] = edges
    let const.stop_times[$step] = (clks_last - ens_fall)*1e9
  else
    echo "step $step: clk not at rest at the start, a counter bit between levels, an edge count outside 1 to 7, or clk not at rest after the stop"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

setplot const
if main_ok
  let freq_mhz = figures[0]
  let run_current_ua = figures[1]
  let stop_current_na = figures[2]
  let stop_ns = figures[3]
  let start_ns = figures[4]
  let rise_ps = figures[5]
  let fall_ps = figures[6]
  print freq_mhz
  print run_current_ua
  print stop_current_na
  print stop_ns
  print start_ns
  print rise_ps
  print fall_ps
else
  echo "no clean run: vddd differs from the corner's vdd, clk was not at rest before en rose or after the stop, its edges were not found, or fewer than 11 edges ran"
end

* no runt figures unless every point was clean and the sweep crossed one edge
if mean(sweep_valid) eq 1 and readings[12] - readings[0] eq 1
  let runt_error = vecmax(abs(readings - edge_counts))
  let runt_step = vecmax(abs(readings[1,12] - readings[0,11]))
  let stop_worst_periods = vecmax(stop_times)/(sweep_period*1e9)
  print runt_error
  print runt_step
  print stop_worst_periods
else
  echo "runt sweep: a point was not clean, or the reading did not rise by exactly one across the period"
end
.endc

.end
