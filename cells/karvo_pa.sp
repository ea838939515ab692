* ------------------------------------------------------------------------------
* karvo_pa.sp
* Karvo top level: blocks, passives and joins
* ------------------------------------------------------------------------------

.include ../passives/karvo_coil.sp
.include ../passives/karvo_xfmr.sp
.include ../passives/karvo_balun.sp
.include ../passives/karvo_interstage.sp
.include ../passives/karvo_outmatch.sp

* middle-node inductance: the drawn join with the core's middle-node buses,
* fitted to EM (doc/records/em_lm_coil.txt), l at 170 GHz; cpad is the
* join's own 2.6 fF to the substrate from the kit's TopMetal2 area and fringe
* capacitance, half at each end, because the buses' shunt stays with the
* extraction
.param karvo_lm=12.0925p karvo_lm_rdc=0.615095 karvo_lm_rsk=0.9982818 karvo_lm_lsk=2.835568p
+ karvo_lm_cpad=1.3f

* the vcb lines from the core's pins to the centre line, estimated from the
* pin positions of the drawn core (design notes, section 33); the core's CB
* decaps return to its own ground plane, so there is no strap
.param karvo_core_join=42p

* the same paths of the driver, estimated
.param karvo_drv_join=10p karvo_drv_strap=15p

.subckt karvo_pa rfin outp outn iref en vcc gnd params: lm={karvo_lm} lhalf={karvo_drv_join}
+ lstrap={karvo_drv_strap}
+ lcore={karvo_core_join}

* ==============================================================================
* Bias and enable
* ==============================================================================
Xref   iref en ibd ibo enb vcc gnd karvo_ref
Xdbias ibd enb dctap vcc gnd       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc gnd      karvo_cbdiv
Xdecap vcc gnd                     karvo_decap

* ==============================================================================
* Input balun and driver
* ==============================================================================
Xbalun rfin dinp dinn dctap gnd karvo_balun
Xdrv   dinp dinn dop don dvcbp dvcbn dcbgp dcbgn gnd karvo_driver

* CB base and decap joins to the centre line
XLd1 dvcbp vcb   karvo_coil l={lhalf}
XLd2 dvcbn vcb   karvo_coil l={lhalf}
XLd3 dcbgp dcbg  karvo_coil l={lhalf}
XLd4 dcbgn dcbg  karvo_coil l={lhalf}
XLd5 dcbg  gnd   karvo_coil l={lstrap}

* ==============================================================================
* Interstage and output stage
* ==============================================================================
Xis   dop don vcc cinp cinn cctap gnd karvo_interstage
Xcore cinp cinn cctap cep cen ebp ebn cop con ibo enb cvcbp cvcbn vcc gnd karvo_core

* middle-node inductance
XLm1 cep ebp karvo_coil l={lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLm2 cen ebn karvo_coil l={lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}

* CB base feeds to the centre line
XLc1 cvcbp vcb  karvo_coil l={lcore}
XLc2 cvcbn vcb  karvo_coil l={lcore}

* ==============================================================================
* Output match
* ==============================================================================
Xout cop con vcc outp outn gnd karvo_outmatch

.ends karvo_pa
