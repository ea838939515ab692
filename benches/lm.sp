Karvo middle-node inductance: output stage with L_m against the same stage tied
* ------------------------------------------------------------------------------
* lm.sp
* Output stage gain step from L_m, and its sizing
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* the source only carries the L_m in use into the control block
Vlm_used  nlm_used  0 {karvo_lm*1e12}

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
Xisa  p1a p2a vcc cinpa cinna ctapa 0 karvo_interstage
Xcorea cinpa cinna ctapa cepa cena ebpa ebna copa cona iboa enba vcbpa vcbna
+ vcc 0 karvo_core
XLma1 cepa ebpa karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLma2 cena ebna karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLa1  vcbpa vcb  karvo_coil l={karvo_core_join}
XLa2  vcbna vcb  karvo_coil l={karvo_core_join}
Xouta copa cona vcc outpa outna 0 karvo_outmatch

* ==============================================================================
* Same stage, middle nodes tied (ports 3 and 4)
* ==============================================================================
Irefb irefb 0 100u
Xrefb irefb en ibdb ibob enbb vcc 0 karvo_ref
Xdbb  ibdb enbb dtapb vcc 0 karvo_drive_bias
Xisb  p1b p2b vcc cinpb cinnb ctapb 0 karvo_interstage
Xcoreb cinpb cinnb ctapb midpb midnb midpb midnb copb conb ibob enbb vcbpb vcbnb
+ vcc 0 karvo_core
XLb1  vcbpb vcb  karvo_coil l={karvo_core_join}
XLb2  vcbnb vcb  karvo_coil l={karvo_core_join}
Xoutb copb conb vcc outpb outnb 0 karvo_outmatch

* ==============================================================================
* Unbiased copy of the core and bare units, for the middle-node wiring
* ==============================================================================
* every pin at gnd but ebp and cen; 1 A of AC goes into each measured node
Xcorec 0 0 0 0 cenc ebpc 0 0 0 0 0 0 0 0 0 karvo_core
XQme  0 0 emitc 0 npn13G2 Nx=1
XQmc  collc 0 0 0 npn13G2 Nx=1
Rcm1  ebpc  0 1g
Rcm2  cenc  0 1g
Rme   emitc 0 1g
Rmc   collc 0 1g
Icm1  0 ebpc  dc 0 ac 1
Icm2  0 cenc  dc 0 ac 1
Ime   0 emitc dc 0 ac 1
Imc   0 collc dc 0 ac 1

* ports: the driver's 250 ohm load line at the interstage, 100 ohm at the output
V1 p1a   p2a   dc 0 ac 1 portnum 1 z0 250
V2 outpa outna dc 0 ac 1 portnum 2 z0 100
V3 p1b   p2b   dc 0 ac 1 portnum 3 z0 250
V4 outpb outnb dc 0 ac 1 portnum 4 z0 100

.control
* extracted wiring of each middle node: its capacitance with the devices
* unbiased, less as many bare units and the MIM (n side, as the p side)
ac lin 1 1e9 1e9
let cw1 = (imag(1/v(ebpc)) - @q.xcorec.xq3.qnpn13g2[m]*imag(1/v(emitc)))/(2*pi*1e9)
let cw2 = (imag(1/v(cenc)) - @q.xcorec.xq2.qnpn13g2[m]*imag(1/v(collc)))/(2*pi*1e9) - @c.xcorec.xc5.c1[capacitance]
alter Icm1 acmag=0
alter Icm2 acmag=0
alter Ime acmag=0
alter Imc acmag=0

* middle-node capacitances at the operating point
op
let isup_ma = -1000*i(Vdd)
* each side: device capacitances, the core's wiring and the coil's end
let cm1_ff = 1e15*(@q.xcorea.xq3.qnpn13g2[cbe] + @q.xcorea.xq3.qnpn13g2[cbex] + ac1.cw1 + @c.xlma1.xc2.c1[capacitance])
let cm2_ff = 1e15*(@q.xcorea.xq1.qnpn13g2[cbc] + @q.xcorea.xq1.qnpn13g2[cbcx] + @q.xcorea.xq1.qnpn13g2[cbcp] + @c.xcorea.xc4.c1[capacitance] + ac1.cw2 + @c.xlma1.xc1.c1[capacitance])
let lm_used_ph = v(nlm_used)
let cw1_ff = 1e15*ac1.cw1
let cw2_ff = 1e15*ac1.cw2
print isup_ma cm1_ff cm2_ff cw1_ff cw2_ff lm_used_ph

* 1 GHz steps, for K over the whole range
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata lm.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4
.endc

.end
