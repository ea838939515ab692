Karvo enable start-up from rest and off-state figures
* ------------------------------------------------------------------------------
* startup.sp
* Enable edge from rest, off current and off-state VCE
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* en low for 50 ns, then a 100 ps edge through 1 kohm
Ven  endrv 0 pulse(0 {vdd} 50n 100p 100p 1 2)
Ren  endrv en 1k

* quiet 50 ohm source and 100 ohm load
Rs   rfin 0 50
Rl   outp outn 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa

* every node starts at 0 V, so the supply and the HBTs start cold
.tran 20p 650n uic
.save i(Vdd) v(supply) v(xpa.cep) v(xpa.cen) v(xpa.xdrv.midp) v(xpa.xdrv.midn) v(xpa.vcb)
+ v(xpa.xcore.xq1.t)

.control
run

* off state, before the edge; the host's 100 uA through iref is not counted
meas tran ioff_a   avg i(Vdd) from=40n to=50n
let ioff_ua = -1e6*ioff_a - 100
meas tran vce_off_core max v(xpa.cep)       from=10n to=50n
meas tran vce_off_drv  max v(xpa.xdrv.midp) from=10n to=50n
let vce_off_max = max(vce_off_core, vce_off_drv)
print ioff_ua vce_off_max

* settling: the last time the supply current lies outside 5% of its final value
meas tran ion_a avg i(Vdd) from=600n to=650n
let isup_ma = -1000*ion_a
meas tran vcb_v    avg v(xpa.vcb)  from=600n to=650n
meas tran vce_ce_v avg v(xpa.cep)  from=600n to=650n
meas tran dtj_k    avg v(xpa.xcore.xq1.t) from=600n to=650n
let outside = abs(i(Vdd)/ion_a - 1) gt 0.05
let settle_ns = 1e9*(vecmax(time*outside) - 50.05n)
print isup_ma settle_ns
.endc

.end
