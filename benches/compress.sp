Karvo compression, PAE and swing at 170 GHz from one ramped-drive transient
* ------------------------------------------------------------------------------
* compress.sp
* Ramped 170 GHz drive for OP1dB, Psat and PAE
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* ==============================================================================
* Drive
* ==============================================================================
* available power ramps linearly in dB from pstart to pstop over tramp, after
* a quiet tquiet in which the bias figures are read. The post script's
* --start is 0.2 ns after tquiet, past the turn-on ringing of the networks,
* and its --stop is the run's end; both are set in signoff/karvo.toml
.param f0=170e9 pstart=-30 pstop=8 tquiet=0.3n tramp=4n
Bsrc src 0 V = {u(time-tquiet) * sqrt(0.4*exp(0.2302585*(pstart + (pstop-pstart)*(time-tquiet)/tramp)))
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
* 65 steps a period at most, trapezoidal. Gear's numerical damping at half
* this rate took 0.6 dB off the small-signal gain against the .sp analysis.
* At 0.18 ps OP1dB still read 0.08 dB low; halving 0.09 ps moves OP1dB, Psat
* and peak PAE by 0.03 dB or 0.02 point at most (step study record).
.option method=trap
.tran 0.09p 4.3n 0 0.09p
.save v(src) v(outp) v(outn) v(supply) i(Vdd) v(xpa.vcb) v(xpa.cep) v(xpa.cop)
+ v(xpa.xcore.nbasep) v(xpa.xcore.xq1.t)
+ i(l.xpa.xld1.l1) i(l.xpa.xld2.l1) i(l.xpa.xlc1.l1) i(l.xpa.xlc2.l1)
+ i(l.xpa.xlm1.l1) i(l.xpa.xout.xt1.lp1) i(l.xpa.xis.xt1.ls1)

.control
run

* bias before the drive
meas tran isup_a   avg i(Vdd)      from=0.1n to=0.3n
meas tran vcb_v    avg v(xpa.vcb)  from=0.1n to=0.3n
meas tran vce_ce_v avg v(xpa.cep)  from=0.1n to=0.3n
meas tran dtj_k    avg v(xpa.xcore.xq1.t) from=0.1n to=0.3n
let isup_ma = -1000*isup_a
print isup_ma

* swing over the whole ramp
let vcb_cb = v(xpa.cop) - v(xpa.xcore.nbasep)
meas tran vce_ce_min min v(xpa.cep) from=0.3n to=4.3n
meas tran vce_ce_max max v(xpa.cep) from=0.3n to=4.3n
meas tran vcb_cb_max max vcb_cb     from=0.3n to=4.3n

* CB base current of each array at the top of the ramp
* Each is the mean current in the array's feed coil over the last 17 periods,
* positive out of the CB bases into vcb (returned), negative when drawn.
meas tran icb_ret_drv_p_a  avg i(l.xpa.xld1.l1) from=4.2n to=4.3n
meas tran icb_ret_drv_n_a  avg i(l.xpa.xld2.l1) from=4.2n to=4.3n
meas tran icb_ret_out_p_a  avg i(l.xpa.xlc1.l1) from=4.2n to=4.3n
meas tran icb_ret_out_n_a  avg i(l.xpa.xlc2.l1) from=4.2n to=4.3n
let icb_ret_drv_p_ma = 1000*icb_ret_drv_p_a
let icb_ret_drv_n_ma = 1000*icb_ret_drv_n_a
let icb_ret_out_p_ma = 1000*icb_ret_out_p_a
let icb_ret_out_n_ma = 1000*icb_ret_out_n_a
print icb_ret_drv_p_ma icb_ret_drv_n_ma icb_ret_out_p_ma icb_ret_out_n_ma

* p-side array currents at rest and at the top of the ramp
* Read in the series branches that carry them: the CE collector current in
* L_m, the CB collector current in the output primary's p half and the CE
* base current in the interstage secondary's p half. The CB base current is
* the drawn part of icb_ret_out_p above, so ibcb is its negative.
meas tran ice_rest_a  avg i(l.xpa.xlm1.l1)       from=0.1n to=0.3n
meas tran ice_drive_a avg i(l.xpa.xlm1.l1)       from=4.2n to=4.3n
meas tran icb_rest_a  avg i(l.xpa.xout.xt1.lp1)  from=0.1n to=0.3n
meas tran icb_drive_a avg i(l.xpa.xout.xt1.lp1)  from=4.2n to=4.3n
meas tran ibce_rest_a  avg i(l.xpa.xis.xt1.ls1)  from=0.1n to=0.3n
meas tran ibce_drive_a avg i(l.xpa.xis.xt1.ls1)  from=4.2n to=4.3n
meas tran ibcb_rest_a  avg i(l.xpa.xlc1.l1)      from=0.1n to=0.3n
let ice_rest_ma   = -1000*ice_rest_a
let ice_drive_ma  = -1000*ice_drive_a
let icb_rest_ma   = -1000*icb_rest_a
let icb_drive_ma  = -1000*icb_drive_a
let ibce_rest_ma  = -1000*ibce_rest_a
let ibce_drive_ma = -1000*ibce_drive_a
let ibcb_rest_ma  = -1000*ibcb_rest_a
let ibcb_drive_ma = -1000*icb_ret_out_p_a
print ice_rest_ma ice_drive_ma icb_rest_ma icb_drive_ma ibce_rest_ma ibce_drive_ma ibcb_rest_ma ibcb_drive_ma

* waveforms for the post script
let vs   = v(src)
let vout = v(outp) - v(outn)
let psup = -v(supply)*i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata compress.txt vs vout psup
.endc

.end
