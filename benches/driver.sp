Karvo driver cascode alone: K, delta and Gmax at its own terminals, 1 to 300 GHz
* ------------------------------------------------------------------------------
* driver.sp
* Driver stability at its own bases and collectors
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

* output stage mirror's reference, 1.72 V at 1.5 mA at tt
Ribo   ibo 0 1.15k

* bias feeds
* 1 uH chokes stand in for the balun secondary and the interstage primary at
* DC only. They are 6 kohm at 1 GHz, so neither port sees them.
Lbp  dctap  dinp  1u
Lbn  dctap  dinn  1u
Vcp  vcc    dcfp  0
Vcn  vcc    dcfn  0
Lcp  dcfp   dop   1u
Lcn  dcfn   don   1u

* ==============================================================================
* Driver with its CB base paths
* ==============================================================================
Xdrv dinp dinn dop don dvcbp dvcbn dcbgp dcbgn 0 karvo_driver

XLd1 dvcbp vcb   karvo_coil l=10p
XLd2 dvcbn vcb   karvo_coil l=10p
XLd3 dcbgp dcbg  karvo_coil l=10p
XLd4 dcbgn dcbg  karvo_coil l=10p
XLd5 dcbg  0     karvo_coil l={lstrap}

* ports: the balun's 50 ohm at the bases, the 250 ohm load line at the collectors
V1 dinp dinn dc 0 ac 1 portnum 1 z0 50
V2 dop  don  dc 0 ac 1 portnum 2 z0 250

.control
set num_threads=1

* bias
op
let idrv_ma  = 1000*i(Vcp)
let vcb_v    = v(vcb)
let vce_drv_v = v(xdrv.midp)
let dtj_k    = v(xdrv.xq1.t)
print idrv_ma vcb_v vce_drv_v dtj_k

* 1 GHz steps
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata driver.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
