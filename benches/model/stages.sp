* ------------------------------------------------------------------------------
* stages.sp
* Each active stage in its own networks, with bias
* ------------------------------------------------------------------------------
*
* The joins, L_m and the networks are those of karvo_pa, so that the stage
* decks and the whole amplifier differ only where the chain is cut: at the
* output stage's bases (cinp, cinn) and at the interstage primary (dop, don).

* ==============================================================================
* Driver stage: balun, driver, interstage
* ==============================================================================
.subckt karvo_driver_stage rfin cinp cinn iref en vcc gnd

* bias
* the core mirror's reference output ibo is left open
Xref   iref en ibd ibo enb vcc gnd karvo_ref
Xdbias ibd enb dctap vcc gnd       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc gnd      karvo_cbdiv
Xdecap vcc gnd                     karvo_decap

* input balun and driver
Xbalun rfin dinp dinn dctap gnd karvo_balun
Xdrv   dinp dinn dop don dvcbp dvcbn dcbgp dcbgn gnd karvo_driver

* CB base and decap joins
XLd1 dvcbp vcb   karvo_coil l={karvo_drv_join}
XLd2 dvcbn vcb   karvo_coil l={karvo_drv_join}
XLd3 dcbgp dcbg  karvo_coil l={karvo_drv_join}
XLd4 dcbgn dcbg  karvo_coil l={karvo_drv_join}
XLd5 dcbg  gnd   karvo_coil l={karvo_drv_strap}

* interstage, secondary centre tap to gnd
Xis dop don vcc cinp cinn gnd gnd karvo_interstage

.ends karvo_driver_stage

* ==============================================================================
* Output stage: interstage, core with L_m, output match
* ==============================================================================
.subckt karvo_output_stage dop don outp outn iref en vcc gnd

* bias
* the driver mirror is kept, so the shared bias draws what it does in the
* driver stage's deck
Xref   iref en ibd ibo enb vcc gnd karvo_ref
Xdbias ibd enb dctap vcc gnd       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc gnd      karvo_cbdiv
Xdecap vcc gnd                     karvo_decap

* interstage and core
Xis   dop don vcc cinp cinn cctap gnd karvo_interstage
Xcore cinp cinn cctap cep cen ebp ebn cop con ibo enb cvcbp cvcbn vcc gnd karvo_core

* middle-node inductance
XLm1 cep ebp karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLm2 cen ebn karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}

* CB base feeds
XLc1 cvcbp vcb  karvo_coil l={karvo_core_join}
XLc2 cvcbn vcb  karvo_coil l={karvo_core_join}

* output match
Xout cop con vcc outp outn gnd karvo_outmatch

.ends karvo_output_stage
