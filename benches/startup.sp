Karvo enable start-up from rest and off-state figures
* ------------------------------------------------------------------------------
* startup.sp
* Enable edge from rest, off current and off-state VCE
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* en low for 150 ns, then a 100 ps edge through 1 kohm; the supply current
* takes about 100 ns to settle from the power-up at t = 0, so the off-state
* figures are read in the last 30 ns before the edge
Ven  endrv 0 pulse(0 {vdd} 150n 100p 100p 1 2)
Ren  endrv en 1k

* quiet 50 ohm source and 100 ohm load
Rs   rfin 0 50
Rl   outp outn 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa

* every node starts at 0 V, so the supply and the HBTs start cold
.tran 20p 750n uic
.save i(Vdd) v(supply) v(xpa.cep) v(xpa.cen) v(xpa.xdrv.midp) v(xpa.xdrv.midn) v(xpa.vcb)
+ v(xpa.xcore.xq1.t)

.control
run

* off state, before the edge; the host's 100 uA through iref is not counted
meas tran ioff_a   avg i(Vdd) from=120n to=150n
let ioff_ua = -1e6*ioff_a - 100
meas tran vce_off_core max v(xpa.cep)       from=10n to=150n
meas tran vce_off_drv  max v(xpa.xdrv.midp) from=10n to=150n
let vce_off_max = max(vce_off_core, vce_off_drv)
print ioff_ua vce_off_max

* settling: the last time the supply current lies outside 5% of its final value
meas tran ion_a avg i(Vdd) from=700n to=750n
let isup_ma = -1000*ion_a
meas tran vcb_v    avg v(xpa.vcb)  from=700n to=750n
meas tran vce_ce_v avg v(xpa.cep)  from=700n to=750n
meas tran dtj_k    avg v(xpa.xcore.xq1.t) from=700n to=750n
let outside = abs(i(Vdd)/ion_a - 1) gt 0.05
let settle_ns = 1e9*(vecmax(time*outside) - 150.05n)
print isup_ma settle_ns
.endc

.end
