Karvo common-mode stability of both stages with their CB base and decap paths
* ------------------------------------------------------------------------------
* cm.sp
* Common-mode K of the driver and the output stage
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* decap strap, swept by the strap record
.param lstrap=15p

* enable through 1 kohm
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* ==============================================================================
* Bias as in the amplifier
* ==============================================================================
Xref   iref en ibd ibo enb vcc 0 karvo_ref
Xdbias ibd enb dctap vcc 0       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc 0      karvo_cbdiv
Xdecap vcc 0                     karvo_decap

* ==============================================================================
* Driver, ports 1 and 2
* ==============================================================================
* Both bases join at dci and both collectors at dco, so the ports see the
* common mode alone. The 1 uH chokes stand in for the balun secondary and the
* interstage primary at DC only.
Xdrv dci dci dco dco dvcbp dvcbn dcbgp dcbgn 0 karvo_driver

Lbd  dctap  dci   1u
Vfd  vcc    dcf   0
Lcd  dcf    dco   1u

XLd1 dvcbp vcb   karvo_coil l=10p
XLd2 dvcbn vcb   karvo_coil l=10p
XLd3 dcbgp dcbg  karvo_coil l=10p
XLd4 dcbgn dcbg  karvo_coil l=10p
XLd5 dcbg  0     karvo_coil l={lstrap}

* ==============================================================================
* Output stage with L_m, ports 3 and 4
* ==============================================================================
Xcore cci cci cctap cep cen ebp ebn cco cco ibo enb cvcbp cvcbn vcc 0 karvo_core
XLm1 cep ebp karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLm2 cen ebn karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}

Lbc  cctap  cci   1u
Vfc  vcc    ccf   0
Lcc  ccf    cco   1u

XLc1 cvcbp vcb   karvo_coil l={karvo_core_join}
XLc2 cvcbn vcb   karvo_coil l={karvo_core_join}

* ==============================================================================
* Ports
* ==============================================================================
* 10 nF blocks keep the ports off the bias
V1  p1 0 dc 0 ac 1 portnum 1 z0 50
V2  p2 0 dc 0 ac 1 portnum 2 z0 50
V3  p3 0 dc 0 ac 1 portnum 3 z0 50
V4  p4 0 dc 0 ac 1 portnum 4 z0 50
Cb1 p1 dci 10n
Cb2 p2 dco 10n
Cb3 p3 cci 10n
Cb4 p4 cco 10n

.control
set num_threads=1

* bias
op
let idrv_ma  = 500*i(Vfd)
let icore_ma = 500*i(Vfc)
let vcb_v    = v(vcb)
print idrv_ma icore_ma vcb_v

* 1 GHz steps
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata cm.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4
.endc

.end
