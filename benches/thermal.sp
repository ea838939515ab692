Karvo output stage with one CE and one CB unit 5 K above their neighbours
* ------------------------------------------------------------------------------
* thermal.sp
* Current hogging of a hot output unit
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include ../cells/karvo_ref.sp
.include ../cells/karvo_drive_bias.sp
.include ../cells/karvo_cbdiv.sp
.include ../cells/karvo_decap.sp
.include ../cells/karvo_driver.sp
.include supply.sp
.param vdd=2.5 rise=5

* enable through 1 kohm
Ven   endrv 0 {vdd}
Ren   endrv en 1k

* ==============================================================================
* Bias blocks and driver, as at the top level
* ==============================================================================
Xref   iref en ibd ibo enb vcc 0 karvo_ref
Xdbias ibd enb dctap vcc 0       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc 0      karvo_cbdiv
Xdecap vcc 0                     karvo_decap

* RF networks as their DC paths
Rdbp  dctap dinp 1
Rdbn  dctap dinn 1
Xdrv  dinp dinn dop don dvcbp dvcbn dcbgp dcbgn 0 karvo_driver
Rdcp  vcc   dop  1
Rdcn  vcc   don  1
XLd1  dvcbp vcb  karvo_coil l=10p
XLd2  dvcbn vcb  karvo_coil l=10p
XLd3  dcbgp dcbg karvo_coil l=10p
XLd4  dcbgn dcbg karvo_coil l=10p
XLd5  dcbg  0    karvo_coil l=15p

* ==============================================================================
* Output stage, the core's netlist with the p half split
* ==============================================================================
* Copies made with m share one device and one thermal node, so the hot unit
* of each array is an instance of its own, and each collector has an ammeter.

* interstage secondary halves
Rcbp  cctap inp  1
Rcbn  cctap inn  1

* CE pair, p half as 11 + 1
XQ1a  cepa  inp  0 0 npn13G2 Nx=1 m=11
XQ1b  cepb  inp  0 0 npn13G2 Nx=1 m=1 dtemp={rise}
Vcer  cepa  cep  0
Vce1  cepb  cep  0
XQ2   cen   inn  0 0 npn13G2 Nx=1 m=12
XC4   cep   0    cap_cmim w=7.8e-6 l=3.6e-6
XC5   cen   0    cap_cmim w=7.8e-6 l=3.6e-6

* middle-node inductance
XLm1  cep   ebp  karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLm2  cen   ebn  karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}

* CB pair, p half as 11 + 1
XQ3a  copa  nbasep ebp 0 npn13G2 Nx=1 m=11
XQ3b  copb  nbasep ebp 0 npn13G2 Nx=1 m=1 dtemp={rise}
Vcbr  cop   copa 0
Vcb1  cop   copb 0
XQ4   con   nbasen ebn 0 npn13G2 Nx=1 m=12

* CB base decoupling and feed
XC1   nbasep 0     cap_cmim w=4.8e-6 l=2.8e-6 m=12
XC2   nbasen 0     cap_cmim w=4.8e-6 l=2.8e-6 m=12
XR9   cvcbp nbasep 0 rsil w=2e-6 l=7.3e-6 b=0 m=1
XR10  cvcbn nbasen 0 rsil w=2e-6 l=7.3e-6 b=0 m=1
XLc1  cvcbp vcb  karvo_coil l={karvo_core_join}
XLc2  cvcbn vcb  karvo_coil l={karvo_core_join}

* bias mirror
XQ5   ncol  nref  0     0 npn13G2 Nx=1 m=1
XR5   ibo   ncol  0     rppd w=2.2e-6 l=5.28e-6 b=0 m=1
XQ6   vcc   ibo   nhelp 0 npn13G2 Nx=1 m=1
XR2   nhelp nref  0     rsil w=2e-6 l=2e-6 b=0 m=1
XR3   nhelp 0     0     rppd w=1e-6 l=16e-6 b=0 m=1
XR4   nhelp cctap 0     rsil w=4e-6 l=2.5e-6 b=0 m=1
XC3   cctap 0     cap_cmim w=20e-6 l=20e-6

* output match primary
Rccp  vcc   cop  1
Rccn  vcc   con  1

* ==============================================================================
* Analysis
* ==============================================================================
* 40 ns is eight thermal time constants of a unit
.tran 10p 40n
.save i(Vcer) i(Vce1) i(Vcbr) i(Vcb1) v(vcb) v(cep) v(xq1b.t) v(xq1a.t) v(xq3b.t) v(xq3a.t)

.control
set num_threads=1
run

meas tran icer_a  avg i(Vcer) from=35n to=40n
meas tran ice1_a  avg i(Vce1) from=35n to=40n
meas tran icbr_a  avg i(Vcbr) from=35n to=40n
meas tran icb1_a  avg i(Vcb1) from=35n to=40n
meas tran vcb_v   avg v(vcb)  from=35n to=40n
meas tran vce_ce_v avg v(cep) from=35n to=40n

* hot unit against a neighbour, the rest of its array over 11
let ce_ratio = 11*ice1_a/icer_a
let cb_ratio = 11*icb1_a/icbr_a
let ce_hot_ma = -1000*ice1_a
let cb_hot_ma = 1000*icb1_a
print ce_ratio cb_ratio ce_hot_ma cb_hot_ma

* junction temperature rise of the hot units and their neighbours
meas tran ce_hot_dtj_k avg v(xq1b.t) from=35n to=40n
meas tran ce_dtj_k     avg v(xq1a.t) from=35n to=40n
meas tran cb_hot_dtj_k avg v(xq3b.t) from=35n to=40n
meas tran cb_dtj_k     avg v(xq3a.t) from=35n to=40n
.endc

.end
