* catchpulse pixel bench: counts of the whole pixel through its chain

* The sequence (pixel_sequence.inc, from catchpulse/pixel.py) resets the
* pixel, configures it through the chain, and then runs one frame for each
* case: time over threshold at 1500, 5000 and 20000 e-, a 5000 e- hit held
* across the shutter's fall, three 5000 e- hits in event-count mode, and a
* masked pixel through a 5000 e- pulse. Each frame is read out through the
* chain, which shifts in the next frame's configuration.
*
* Left out, and where it is covered instead: the saturated range (a full
* count takes 6.8 us of ring at tt; logic bench), a stop swept across the
* ring's period (osc bench), a reset other than at power-up, a strobe
* while counting and a hit during a shift (logic bench), a second pixel on
* the chain (an inverter loads chain_out here; the logic bench chains two),
* mismatch, and the leakage's low end (the bench runs at each corner's
* 10 nA only).

.include circuits/channel.sp
.include benches/periphery.inc
.include benches/pixel_sequence.inc
.include build/pixel_logic/pixel_logic.sp

* ----------------------------------------------------------------------------
* Analog side on vdd and vss
* ----------------------------------------------------------------------------

Xchannel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd 0 channel
Xinject  in tp tp_en vdd 0 inject

* ----------------------------------------------------------------------------
* Digital side on vddd and vssd, measured apart
* ----------------------------------------------------------------------------

Vddd vddd 0 {vddd}
Vssd vssd 0 0

Xosc   en clk ibias_osc vddd vssd tot_osc
Xlogic hit clk en shutter rd_clk cfg_load rst_n chain_in chain_out
+ trim0 trim1 trim2 trim3 tp_en mask vddd vssd pixel_logic

.include benches/osc_foot.inc

* mask has no analog load yet
Cw_mask mask vssd 2f

* ----------------------------------------------------------------------------
* Column periphery on its own supply
* ----------------------------------------------------------------------------

* Each line is buffered at the column's foot and runs the column's length.
Vper     vper 0 {vddd}
Xshutter shutter_drv  0 0 vper vper shutter  sky130_fd_sc_hd__buf_2
Xrd_clk  rd_clk_drv   0 0 vper vper rd_clk   sky130_fd_sc_hd__buf_2
Xcfg     cfg_load_drv 0 0 vper vper cfg_load sky130_fd_sc_hd__buf_2
Xrst     rst_n_drv    0 0 vper vper rst_n    sky130_fd_sc_hd__buf_2
Xchain   chain_in_drv 0 0 vper vper chain_in sky130_fd_sc_hd__buf_2
Cw_shutter shutter  0 20f
Cw_rd_clk  rd_clk   0 20f
Cw_cfg     cfg_load 0 20f
Cw_rst     rst_n    0 20f
Cw_chain   chain_in 0 5f

* next pixel of the chain
Xnext chain_out 0 0 vper vper chain_next sky130_fd_sc_hd__inv_1
Cw_out_chain chain_out 0 5f

* ----------------------------------------------------------------------------
* Time-step pacer
* ----------------------------------------------------------------------------

* ngspice's truncation-error control lets the step grow to 0.5 ns and more
* between the ring's edges, and to 1 ns across an edge of hit. At such steps
* the counter's first flip-flop also toggled on falling clock edges, and
* seen missed the edge of its clock (design notes, section 1.41). The pacer
* is a sine on a capacitor of its own. Its amplitude follows en, stretched
* by 10 ns, and each edge of hit, through a 10 ns high-pass. Its charge
* holds the step to about a tenth of the sine's period, under 0.2 ns, while
* the ring runs and for about 50 ns after it stops or hit moves, and lets
* it grow elsewhere. It reads en and hit through behavioural sources and
* loads no node of the pixel.
Bpace_en  pace_en   0 V = v(en)
Rpace_en  pace_en   pace_hold 10k
Cpace_en  pace_hold 0 1p
Bpace_hit pace_hit  0 V = v(hit)
Cpace_hit pace_hit  pace_edge 1p
Rpace_hit pace_edge 0 10k
Bpace     pace      0 V = (v(pace_hold) + abs(v(pace_edge))) * sin(6.283185307 * 0.7e9 * time)
Cpace     pace      0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(clk) v(en) v(shutter) v(rd_clk) v(chain_out) i(vddd)

* At the default truncation tolerance and a 1 ns step the ring ran about
* 10 % slow and the counter's flip-flops toggled falsely, so the tolerance is
* tightened, the step held to 2 ns, and to the pacer's while the ring runs.
* KLU solves the same matrix in about two thirds of the time.
option trtol=1
option klu
tran 1n $&pixel_stop 0 2n
let iddd = -i(vddd)
wrdata pixel.txt v(hit) v(clk) v(en) v(shutter) v(rd_clk) v(chain_out) iddd
.endc

.end
