* ============================================================================
* fixture.inc    channel periphery, trim drive, injection and hit load
* ============================================================================

.include periphery.inc

* trim code through 10 kOhm
.param code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
Vt0     trim0_drv 0 {bit0*vdd}
Vt1     trim1_drv 0 {bit1*vdd}
Vt2     trim2_drv 0 {bit2*vdd}
Vt3     trim3_drv 0 {bit3*vdd}
Rt0     trim0_drv trim0 10k
Rt1     trim1_drv trim1 10k
Rt2     trim2_drv trim2 10k
Rt3     trim3_drv trim3 10k

* test-pulse injection on in
* tp_en rests low unless a bench moves it, from tpen0 to tpen at tpen_at.
.param tpen0=0 tpen=0 tpen_at=1
Vtpen   tpen_drv 0 PWL(0 {tpen0*vdd} {tpen_at} {tpen0*vdd} {tpen_at+1n} {tpen*vdd})
Rtpen   tpen_drv tp_en 10k
Xinject in tp tp_en vdd 0 inject

* next stage on its own supply
Vload   vdd_load 0 {vdd}
Xload   hit 0 0 vdd_load vdd_load hit_b sky130_fd_sc_hd__inv_1
