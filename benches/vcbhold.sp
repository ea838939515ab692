Karvo vcb and CE swing with the 170 GHz drive held at saturation
* ------------------------------------------------------------------------------
* vcbhold.sp
* vcb hold under saturated 170 GHz drive
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* ==============================================================================
* Drive
* ==============================================================================
* available power ramps linearly in dB from pstart to the compress deck's top
* power over tramp, after a quiet tquiet, and is then held to the end
.param f0=170e9 pstart=-30 pstop=8 tquiet=0.3n tramp=1n
Bsrc src 0 V = {u(time-tquiet)
+ * sqrt(0.4*exp(0.2302585*(pstart + (pstop-pstart)*min(1, (time-tquiet)/tramp))))
+ * sin(6.28318531*f0*time)}
Rs   src rfin 50

* enable through 1 kohm
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* 100 ohm differential load
Rl   outp outn 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa

* ==============================================================================
* Analysis
* ==============================================================================
* 32 steps a period. A 20 ns run at fast_hot had vcb at 6 ns within 3 mV of
* its value at 20 ns, so 10 ns is enough, at about 4 minutes a corner. The run
* ends on a whole number of steps, because a run to 10 ns stopped at its last
* point with a time step too small. Trapezoidal, as in the compress deck.
.option method=trap
.tran 0.18p 10.08n 0 0.18p
.save v(outp) v(outn) i(Vdd) v(xpa.vcb) v(xpa.cep) v(xpa.cen)
+ i(l.xpa.xld1.l1) i(l.xpa.xld2.l1) i(l.xpa.xlc1.l1) i(l.xpa.xlc2.l1)

.control
run

* bias before the drive
meas tran vcb_rest_v avg v(xpa.vcb) from=0.1n to=0.3n

* held state over the last nanosecond, 170 periods
meas tran vcb_v    avg v(xpa.vcb) from=9.08n to=10.08n
meas tran vcb_prev avg v(xpa.vcb) from=5.08n to=6.08n
meas tran isup_a   avg i(Vdd)     from=9.08n to=10.08n
let vout  = v(outp) - v(outn)
let pload = vout*vout/100
meas tran pout_w   avg pload      from=9.08n to=10.08n
let vcb_drift_mv = 1000*(vcb_v - vcb_prev)
let pout_dbm     = 10*log10(1000*pout_w)
let isup_ma      = -1000*isup_a
print vcb_drift_mv pout_dbm isup_ma

* greatest CE collector voltage over the last 17 periods
let vce_both = (v(xpa.cep) + v(xpa.cen) + abs(v(xpa.cep) - v(xpa.cen)))/2
meas tran vce_ce_max max vce_both from=9.98n to=10.08n

* CB base current of each array
* Each is the mean current in the array's feed coil over the last nanosecond,
* positive out of the CB bases into vcb (returned), negative when drawn.
meas tran icb_ret_drv_p_a avg i(l.xpa.xld1.l1) from=9.08n to=10.08n
meas tran icb_ret_drv_n_a avg i(l.xpa.xld2.l1) from=9.08n to=10.08n
meas tran icb_ret_out_p_a avg i(l.xpa.xlc1.l1) from=9.08n to=10.08n
meas tran icb_ret_out_n_a avg i(l.xpa.xlc2.l1) from=9.08n to=10.08n
let icb_ret_drv_p_ma = 1000*icb_ret_drv_p_a
let icb_ret_drv_n_ma = 1000*icb_ret_drv_n_a
let icb_ret_out_p_ma = 1000*icb_ret_out_p_a
let icb_ret_out_n_ma = 1000*icb_ret_out_n_a
let icb_ret_ma = icb_ret_drv_p_ma + icb_ret_drv_n_ma + icb_ret_out_p_ma + icb_ret_out_n_ma
print icb_ret_drv_p_ma icb_ret_drv_n_ma icb_ret_out_p_ma icb_ret_out_n_ma icb_ret_ma
.endc

.end
