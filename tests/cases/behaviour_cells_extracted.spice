* The cells of bench double_pulse
* core, extracted by Magic
.subckt core in out vref ibias_csa ibias_fb vdd vss
R1 in out 1Meg
.ends
* discriminator, extracted by Magic
.subckt discriminator out vth trimp trimn ibias_disc hit vdd vss
R1 out hit 1Meg
.ends
* trim_dac, extracted by Magic
.subckt trim_dac trim0 trim1 trim2 trim3 ibias_dac trimp trimn vdd vss
R1 trimp trimn 1Meg
.ends
* inject, extracted by Magic
.subckt inject in tp tp_en vdd vss
R1 in tp 1Meg
.ends
