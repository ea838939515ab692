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
+ i(l.xpa.xlm1.l1) i(l.xpa.xout.xt1.lp1) i(l.xpa.xis.xt1.ls1)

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

* p-side array currents at rest and held, for the current-density record
* Read in the same branches and with the same signs as in the compress deck.
meas tran ice_rest_a   avg i(l.xpa.xlm1.l1)      from=0.1n  to=0.3n
meas tran ice_drive_a  avg i(l.xpa.xlm1.l1)      from=9.08n to=10.08n
meas tran icb_rest_a   avg i(l.xpa.xout.xt1.lp1) from=0.1n  to=0.3n
meas tran icb_drive_a  avg i(l.xpa.xout.xt1.lp1) from=9.08n to=10.08n
meas tran ibce_rest_a  avg i(l.xpa.xis.xt1.ls1)  from=0.1n  to=0.3n
meas tran ibce_drive_a avg i(l.xpa.xis.xt1.ls1)  from=9.08n to=10.08n
meas tran ibcb_rest_a  avg i(l.xpa.xlc1.l1)      from=0.1n  to=0.3n
let ice_rest_ma   = -1000*ice_rest_a
let ice_drive_ma  = -1000*ice_drive_a
let icb_rest_ma   = -1000*icb_rest_a
let icb_drive_ma  = -1000*icb_drive_a
let ibce_rest_ma  = -1000*ibce_rest_a
let ibce_drive_ma = -1000*ibce_drive_a
let ibcb_rest_ma  = -1000*ibcb_rest_a
let ibcb_drive_ma = -1000*icb_ret_out_p_a
print ice_rest_ma ice_drive_ma icb_rest_ma icb_drive_ma ibce_rest_ma ibce_drive_ma ibcb_rest_ma ibcb_drive_ma
.endc

.end
