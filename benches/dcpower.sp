Karvo DC power with enable high and no drive
* ------------------------------------------------------------------------------
* dcpower.sp
* Quiescent DC power from a transient
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* enable high from t = 0
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* quiet 50 ohm source and 100 ohm load
Rs   rfin 0 50
Rl   outp outn 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa

* 30 ns is six thermal time constants of a unit, so self-heating has settled
.tran 10p 30n
.save v(supply) i(Vdd) v(xpa.vcb) v(xpa.cep) v(xpa.xcore.xq1.t)

.control
run
meas tran isup_a  avg i(Vdd)     from=25n to=30n
meas tran vsup_v  avg v(supply)  from=25n to=30n
meas tran vcb_v   avg v(xpa.vcb) from=25n to=30n
meas tran vce_ce_v avg v(xpa.cep) from=25n to=30n
meas tran dtj_k   avg v(xpa.xcore.xq1.t) from=25n to=30n
let pdc_mw  = -1000*isup_a*vsup_v
let isup_ma = -1000*isup_a
print pdc_mw isup_ma
.endc

.end
