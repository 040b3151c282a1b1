* catchpulse injection bench: charge into in from a tp step, switches open and closed

* ----------------------------------------------------------------------------
* Cell and drive
* ----------------------------------------------------------------------------

Xinject in tp tp_en vdd 0 inject

Vdd  vdd    0 {vdd}
Vin  in     0 0.6

* tp through 1 kOhm, tp_en through 10 kOhm, 5 ns edges
* Open: tp steps up at 100 ns and down at 600 ns. Closed: tp_en rises at
* 1100 ns with tp at 0 V, tp steps up at 1300 ns and falls at 1800 ns.
Vtp  tp_drv 0 PWL(0 0  100n 0  105n 0.5  600n 0.5  605n 0
+                 1300n 0  1305n 0.5  1800n 0.5  1805n 0)
Rtp  tp_drv tp 1k
Ven  en_drv 0 PWL(0 0  1100n 0  1105n {vdd})
Ren  en_drv tp_en 10k

* ----------------------------------------------------------------------------
* Charge into in
* ----------------------------------------------------------------------------

* The current of Vin charges Cq, 1 V for every 1000 electrons that flow into
* in. Cq is integrated with the same steps and method as the cell, so v(q)
* is the charge itself, where an integral of the samples would be wrong by
* tens of electrons at each first-order step after a breakpoint.
Fq   q 0 Vin 1
Cq   q 0 1.602176634e-16
Rq   q 0 1e15

.control
set num_threads=1
save v(q) v(tp)
* The bottom plates settle in tens of ps, so steps longer than 20 ps ring
* and overstate the open charge.
tran 1p 2300n 0 0.02n

let charge = 1000 * v(q)

* open: largest excursion over both edges
let open = (time le 1100n)
let charge_e = vecmax(abs(charge) * open)

* closed: plateaus before and after the fall
* Electrons injected by the fall are counted positive: on a held in they
* show up as positive charge drawn from Vin.
let before = (time ge 1700n) * (time le 1795n)
let after = (time ge 2200n) * (time le 2300n)
let inject_e = mean(charge * after) / mean(after) - mean(charge * before) / mean(before)
let tp_fall_v = mean(v(tp) * before) / mean(before) - mean(v(tp) * after) / mean(after)
let cinj_ff = inject_e * 1.602176634e-19 / tp_fall_v / 1e-15

print charge_e inject_e tp_fall_v cinj_ff
.endc

.end
