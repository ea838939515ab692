Karvo output stage alone: maximum available gain at its own terminals, with L_m and tied
* ------------------------------------------------------------------------------
* stage.sp
* Output stage Gmax, K and U at its own terminals
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* enable through 1 kohm
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* shared CB base bias and decoupling
Xcbdiv en enba vcb vcb vcc 0 karvo_cbdiv
Xdecap vcc 0 karvo_decap

* ==============================================================================
* Stage with L_m (ports 1 and 2)
* ==============================================================================
Irefa irefa 0 100u
Xrefa irefa en ibda iboa enba vcc 0 karvo_ref
Xdba  ibda enba dtapa vcc 0 karvo_drive_bias

* bias feeds
* 1 uH chokes stand in for the interstage secondary and the output match
* primary at DC only; they are about 1 Mohm at 170 GHz, so neither port sees them
Lbpa ctapa inpa 1u
Lbna ctapa inna 1u
Vcpa vcc   fcpa 0
Vcna vcc   fcna 0
Lcpa fcpa  outpa 1u
Lcna fcna  outna 1u

Xcorea inpa inna ctapa cepa cena ebpa ebna outpa outna iboa enba vcbpa vcbna
+ vcc 0 karvo_core
XLma1 cepa ebpa karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLma2 cena ebna karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLa1  vcbpa vcb  karvo_coil l={karvo_core_join}
XLa2  vcbna vcb  karvo_coil l={karvo_core_join}

* ==============================================================================
* Same stage, middle nodes tied (ports 3 and 4)
* ==============================================================================
Irefb irefb 0 100u
Xrefb irefb en ibdb ibob enbb vcc 0 karvo_ref
Xdbb  ibdb enbb dtapb vcc 0 karvo_drive_bias

Lbpb ctapb inpb 1u
Lbnb ctapb innb 1u
Vcpb vcc   fcpb 0
Vcnb vcc   fcnb 0
Lcpb fcpb  outpb 1u
Lcnb fcnb  outnb 1u

Xcoreb inpb innb ctapb midpb midnb midpb midnb outpb outnb ibob enbb vcbpb vcbnb
+ vcc 0 karvo_core
XLb1  vcbpb vcb  karvo_coil l={karvo_core_join}
XLb2  vcbnb vcb  karvo_coil l={karvo_core_join}

* ports: differential, bases to collectors; Gmax, K and U do not depend on z0
V1 inpa  inna  dc 0 ac 1 portnum 1 z0 50
V2 outpa outna dc 0 ac 1 portnum 2 z0 100
V3 inpb  innb  dc 0 ac 1 portnum 3 z0 50
V4 outpb outnb dc 0 ac 1 portnum 4 z0 100

.control
* bias of both copies
op
let icore_lm_ma   = 1000*i(Vcpa)
let icore_tied_ma = 1000*i(Vcpb)
let vce_lm_v      = v(cepa)
let vce_tied_v    = v(midpb)
let vcb_v         = v(vcb)
print icore_lm_ma icore_tied_ma vce_lm_v vce_tied_v vcb_v

* 1 GHz steps around the band
sp lin 21 160e9 180e9
set wr_singlescale
set wr_vecnames
wrdata stage.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4
.endc

.end
