Karvo vcb regulator loop gain, broken at the sense pin by Tian's injection
* ------------------------------------------------------------------------------
* cbdiv.sp
* vcb regulator loop gain and phase margin
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include ../cells/karvo_ref.sp
.include ../cells/karvo_drive_bias.sp
.include ../cells/karvo_cbdiv.sp
.include ../cells/karvo_decap.sp
.include ../cells/karvo_driver.sp
.include ../cells/karvo_core.sp
.include supply.sp
.param vdd=2.5

* enable through 1 kohm
Ven   endrv 0 {vdd}
Ren   endrv en 1k

* ==============================================================================
* Bias blocks and the loop break
* ==============================================================================
Xref   iref en ibd ibo enb vcc 0 karvo_ref
Xdbias ibd enb dctap vcc 0       karvo_drive_bias
Xcbdiv en enb vcb sense vcc 0    karvo_cbdiv
Xdecap vcc 0                     karvo_decap

* Tian's injection, a series voltage and a shunt current at the sense pin,
* each driven alone in its own AC run
Vinj  sense vcb  dc 0 ac 0
Iinj  0     sense dc 0 ac 0

* current returned by the CB bases under drive
Iret  0     vcb  dc 0

* ==============================================================================
* Driver cascode, RF networks as their DC paths
* ==============================================================================
Rdbp  dctap dinp 1
Rdbn  dctap dinn 1
Xdrv  dinp dinn dop don dvcbp dvcbn dcbgp dcbgn 0 karvo_driver
Rdcp  vcc   dop  1
Rdcn  vcc   don  1

* CB base and decap joins, as at the top level
XLd1  dvcbp vcb  karvo_coil l=10p
XLd2  dvcbn vcb  karvo_coil l=10p
XLd3  dcbgp dcbg karvo_coil l=10p
XLd4  dcbgn dcbg karvo_coil l=10p
XLd5  dcbg  0    karvo_coil l=15p

* ==============================================================================
* Output cascode, RF networks as their DC paths
* ==============================================================================
Rcbp  cctap cinp 1
Rcbn  cctap cinn 1
Xcore cinp cinn cctap cep cen ebp ebn cop con ibo enb cvcbp cvcbn vcc 0 karvo_core
XLm1  cep   ebp  karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
XLm2  cen   ebn  karvo_coil l={karvo_lm} rdc={karvo_lm_rdc} rsk={karvo_lm_rsk} lsk={karvo_lm_lsk} cpad={karvo_lm_cpad}
Rccp  vcc   cop  1
Rccn  vcc   con  1

* CB base feeds, as at the top level
XLc1  cvcbp vcb  karvo_coil l={karvo_core_join}
XLc2  cvcbn vcb  karvo_coil l={karvo_core_join}

* ==============================================================================
* Loop gain at each load
* ==============================================================================
.control
set num_threads=1

* current added into vcb, from none (the normal CB base current alone) to
* 1 mA, past the 0.5 mA returned that the sink is sized for
let points  = 11
let margins = vector(points)
let point   = 0

while point < points
  let load = 0.1m*point
  alter Iret dc = $&load
  op
  let vcb_op = v(vcb)
  let ret_ma = 1000*(load + i(l.xld1.l1) + i(l.xld2.l1) + i(l.xlc1.l1) + i(l.xlc2.l1))
  echo "vcb_v_$&point = $&vcb_op"
  echo "returned_ma_$&point = $&ret_ma"

  * voltage injection
  alter Vinj acmag = 1
  alter Iinj acmag = 0
  ac dec 20 10 10g
  let va = -v(sense)
  let ia = i(vinj)
  set plota = $curplot

  * current injection
  alter Vinj acmag = 0
  alter Iinj acmag = 1
  ac dec 20 10 10g
  let vb = -v(sense)
  let ib = i(vinj)
  let va = {$plota}.va
  let ia = {$plota}.ia

  * Tian's return ratio, positive at DC for negative feedback; the sense
  * voltages are negated to suit the orientation of Vinj and Iinj
  let loop = (2*(va*ib - ia*vb) - va + ib) / (2*(ia*vb - va*ib) + va - ib + 1)
  let loop_mag = mag(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf_hz when loop_mag=1 fall=1
  meas ac phase_deg find loop_deg at=ugf_hz

  * a later crossing, if the gain comes back above 1, counts as well
  meas ac ugf_last_hz when loop_mag=1 cross=last
  meas ac phase_last_deg find loop_deg at=ugf_last_hz
  let margin = 180 + min(phase_deg, phase_last_deg)
  let margins[point] = margin
  let gain_db = db(loop_mag[0])
  let ugf_mhz = ugf_hz/1e6
  echo "loop_gain_dc_db_$&point = $&gain_db"
  echo "ugf_mhz_$&point = $&ugf_mhz"
  echo "phase_margin_deg_$&point = $&margin"
  let point = point + 1
end

let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc

.end
