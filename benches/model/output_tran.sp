Karvo model block: output stage under ramped 170 GHz drive
* ------------------------------------------------------------------------------
* output_tran.sp
* Output stage AM-AM, AM-PM and supply current
* ------------------------------------------------------------------------------

.include ../../cells/karvo_pa.sp
.include stages.sp
.include ../supply.sp
.param vdd=2.5

* ==============================================================================
* Drive
* ==============================================================================
* The driver's output at 170 GHz as a Norton source, a current across the
* interstage primary with a parallel R and C from the driver stage's own
* S-parameters at this corner; the model bench sets rsrc and csrc. The
* available power ramps from pstart to pstop in dBm, as in the compress deck.
.param f0=170e9 pstart=-25 pstop=15 tquiet=0.3n tramp=4n
.param rsrc=1k csrc=20f
Bsrc dop don I = {u(time-tquiet) * sqrt(8e-3/rsrc*exp(0.2302585*(pstart + (pstop-pstart)*(time-tquiet)/tramp)))
+ * sin(6.28318531*f0*time)}
Rsrc dop don {rsrc}
Csrc dop don {csrc}

* 100 ohm differential load
Rl   outp outn 100

Ven  endrv 0 {vdd}
Ren  endrv en 1k

Xstage dop don outp outn iref en vcc 0 karvo_output_stage

* ==============================================================================
* Analysis
* ==============================================================================
* trapezoidal at the compress deck's step, because gear damps the networks
.option method=trap
.tran 0.09p 4.3n 0 0.09p
.save v(xstage.cinp) v(xstage.cinn) v(outp) v(outn) i(Vdd)

.control
set num_threads=1
run
meas tran isup_a avg i(Vdd) from=0.1n to=0.3n
let isup_ma = -1000*isup_a
print isup_ma

let vmid = v(xstage.cinp) - v(xstage.cinn)
let vout = v(outp) - v(outn)
let isup = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata output_tran.txt vmid vout isup
.endc

.end
