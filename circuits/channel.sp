* ============================================================================
* channel.sp    pixel readout channel
* ============================================================================

.subckt channel in out hit vref vth ibias_csa ibias_fb ibias_disc ibias_dac
+ trim0 trim1 trim2 trim3 vdd vss
Xcore          in out vref ibias_csa ibias_fb vdd vss core
Xdiscriminator out vth trimp trimn ibias_disc hit vdd vss discriminator
Xtrim_dac      trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd vss trim_dac

* ----------------------------------------------------------------------------
* Estimated loads of the wiring between blocks
* ----------------------------------------------------------------------------

* Each block is drawn and extracted on its own, and the wires that join them
* are drawn by nobody until the pixel is. These loads stand for them until
* then: about 20 um of met2 for out, trimp and trimn, which run between
* blocks, and 10 um for in to the injection capacitor beside the core.
Cw_in    in    vss 1f
Cw_out   out   vss 2f
Cw_vth   vth   vss 2f
Cw_trimp trimp vss 2f
Cw_trimn trimn vss 2f
.ends channel
