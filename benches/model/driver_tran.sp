Karvo model block: driver stage under ramped 170 GHz drive
* ------------------------------------------------------------------------------
* driver_tran.sp
* Driver stage AM-AM, AM-PM and supply current
* ------------------------------------------------------------------------------

.include ../../cells/karvo_pa.sp
.include stages.sp
.include ../supply.sp
.param vdd=2.5

* ==============================================================================
* Drive and load
* ==============================================================================
* the compress deck's ramp: available power from pstart to pstop in dBm
.param f0=170e9 pstart=-30 pstop=8 tquiet=0.3n tramp=4n
Bsrc src 0 V = {u(time-tquiet) * sqrt(0.4*exp(0.2302585*(pstart + (pstop-pstart)*(time-tquiet)/tramp)))
+ * sin(6.28318531*f0*time)}
Rs   src rfin 50

* The output stage's input at 170 GHz as a parallel R and C, from its own
* S-parameters at this corner; the model bench sets both.
.param rload=20 cload=50f
Rload cinp cinn {rload}
Cload cinp cinn {cload}

Ven  endrv 0 {vdd}
Ren  endrv en 1k

Xstage rfin cinp cinn iref en vcc 0 karvo_driver_stage

* ==============================================================================
* Analysis
* ==============================================================================
* trapezoidal at the compress deck's step, because gear damps the networks
.option method=trap
.tran 0.09p 4.3n 0 0.09p
.save v(src) v(cinp) v(cinn) i(Vdd)

.control
set num_threads=1
run
meas tran isup_a avg i(Vdd) from=0.1n to=0.3n
let isup_ma = -1000*isup_a
print isup_ma

let vinc = v(src)/2
let vmid = v(cinp) - v(cinn)
let isup = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata driver_tran.txt vinc vmid isup
.endc

.end
