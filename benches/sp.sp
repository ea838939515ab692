Karvo S-parameters through the baluns, 1 to 300 GHz
* ------------------------------------------------------------------------------
* sp.sp
* S-parameters, K and delta through the baluns
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* enable through 1 kohm
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* ports: 50 ohm at rfin, 100 ohm floating across the outputs
V1   rfin 0    dc 0 ac 1 portnum 1 z0 50
V2   outp outn dc 0 ac 1 portnum 2 z0 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa

.control
* bias
op
let isup_ma  = -1000*i(Vdd)
let vcb_v    = v(xpa.vcb)
let vce_ce_v = v(xpa.cep)
let dtj_k    = v(xpa.xcore.xq1.t)
print isup_ma vcb_v vce_ce_v dtj_k

* 1 GHz steps, so the band edges fall on points
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
