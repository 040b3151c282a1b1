* catchpulse pixel bench: counts of the whole pixel through its chain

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(clk) v(en) v(shutter) v(rd_clk) v(chain_out) i(vddd)

* At the default truncation tolerance and a 1 ns step the ring ran about
* 10 % slow and the counter's flip-flops toggled falsely, so the tolerance is
* tightened and the step held to 2 ns.
option trtol=1
tran 1n $&pixel_stop 0 2n
let iddd = -i(vddd)
wrdata pixel.txt v(hit) v(clk) v(en) v(shutter) v(rd_clk) v(chain_out) iddd
.endc

.end
