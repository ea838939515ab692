karvo bias testbench
* ------------------------------------------------------------------------------
* bias.sp
* Enable transient of the bias blocks with stage loads
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../cells/karvo_ref.sp
.include ../cells/karvo_drive_bias.sp
.include ../cells/karvo_cbdiv.sp
.include ../cells/karvo_core.sp

.param vdd=2.5
.option reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supply, enable and reference
* ------------------------------------------------------------------------------

Vdd   supply 0     {vdd}
Lbond supply bond  0.6n
Rbond bond   vcc   0.2

* damped on-chip decoupling
XCdec vcc    damp  cap_cmim w=30e-6 l=30e-6 m=16
XRdec damp   0     0 rsil w=10e-6 l=5.7e-6 b=0 m=1

* enable rises at 50 ns
Ven   endrv  0     pulse(0 {vdd} 50n 100p 100p 1 2)
Ren   endrv  en    1k
Iref  iref   0     100u

* ------------------------------------------------------------------------------
* Bias blocks
* ------------------------------------------------------------------------------

Xref  iref en ibd ibo enb vcc 0 karvo_ref
Xdrv  ibd  enb ctap vcc 0 karvo_drive_bias
Xcb   en   enb vcb  vcb vcc 0 karvo_cbdiv

* ------------------------------------------------------------------------------
* Driver stage, 2 x 4 units
* ------------------------------------------------------------------------------

* balun secondary halves
Rdp   ctap  dbp   1
Rdn   ctap  dbn   1
XQdp  dcp   dbp   0    0 npn13G2 Nx=1 m=4
XQdn  dcn   dbn   0    0 npn13G2 Nx=1 m=4
Vdmp  dcpm  dcp   0
XQdcp dop   vcb   dcpm 0 npn13G2 Nx=1 m=4
XQdcn don   vcb   dcn  0 npn13G2 Nx=1 m=4
* interstage primary
Rdop  vcc   dop   1
Rdon  vcc   don   1

* ------------------------------------------------------------------------------
* Output stage, 2 x 10 units, with its own mirror
* ------------------------------------------------------------------------------

* interstage secondary halves, L_m and output match as their DC resistance
Rop   otap  obp   1
Ron   otap  obn   1
Rlmp  ocp   oep   0.5
Rlmn  ocn   oen   0.5
Vomp  vcc   oopm  0
Roop  oopm  oop   1
Roon  vcc   oon   1
Xcore obp obn otap ocp ocn oep oen oop oon ibo enb vcb vcb vcc 0 karvo_core

* driver CB base decoupling
XCbd  vcb   0     cap_cmim w=20e-6 l=20e-6 m=2

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(en) v(vcb) v(dcp) v(ctap) v(otap) v(iref) v(ibd) v(ibo) v(vcc) v(dop) v(don) v(oon)
save i(Vdd) i(Vdmp) i(Vomp)
tran 20p 400n 0 0.1n

* figures
let isup     = -i(Vdd)
let idrv     = i(Vdmp)
let icore    = i(Vomp)
let istage   = (2*v(vcc) - v(dop) - v(don))/1 + i(Vomp) + (v(vcc) - v(oon))/1
meas tran ioff_avg avg isup from=30n to=48n
meas tran ion_avg  avg isup from=370n to=400n
meas tran idrv_avg avg idrv from=370n to=400n
meas tran icor_avg avg icore from=370n to=400n
meas tran istg_avg avg istage from=370n to=400n
meas tran vcb_avg  avg v(vcb) from=370n to=400n
meas tran vce_avg  avg v(dcp) from=370n to=400n
meas tran vibd     avg v(ibd) from=370n to=400n
meas tran vibo     avg v(ibo) from=370n to=400n
meas tran viref    avg v(iref) from=370n to=400n
meas tran vctap    avg v(ctap) from=370n to=400n
meas tran viref_off avg v(iref) from=30n to=48n
let half     = vecmax(v(en))/2
meas tran t_en     when v(en)=$&half rise=1

* settling to 5 percent of the final supply current
let dev = abs(isup/ion_avg - 1)
meas tran t_last   when dev=0.05 cross=last

* report
let idrv_ma   = idrv_avg*1e3
let icore_ma  = icor_avg*1e3
let vcb_v     = vcb_avg
let vce_ce_v  = vce_avg
let isup_ma   = ion_avg*1e3
let ioff_ua   = (ioff_avg - 100e-6)*1e6
let settle_ns = (t_last - t_en)*1e9
let ibias_ma  = (ion_avg - istg_avg)*1e3
print idrv_ma icore_ma vcb_v vce_ce_v isup_ma ioff_ua settle_ns ibias_ma
.endc

.end
