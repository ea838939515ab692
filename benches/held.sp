Karvo PAE at 170 GHz with the drive held at the peak-PAE level
* ------------------------------------------------------------------------------
* held.sp
* Held-drive PAE from preset junction temperatures
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* drive level and junction temperatures, written by make held
.include held_preset.sp

* ==============================================================================
* Drive
* ==============================================================================
* available power ramps linearly in dB from pstart to held_pav over tramp,
* then holds to the end
.param f0=170e9 pstart=-30 tramp=0.5n
Bsrc src 0 V = {sqrt(0.4*exp(0.2302585*(pstart + (held_pav-pstart)*min(1, time/tramp))))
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
* The preset .ic holds each junction temperature during the operating point
* only, so the transient starts hot and is free to drift. Figures come from
* the last span (a whole number of periods), and the drift compares each
* temperature's mean there with its mean over the span that ends gap earlier.
* Trapezoidal at the compress deck's step.
.param held_step=0.09p held_stop=12n held_span=1n held_gap=4n
.csparam f0={f0}
.csparam held_stop={held_stop}
.csparam held_span={held_span}
.csparam held_gap={held_gap}
.option method=trap
.tran {held_step} {held_stop} 0 {held_step}
.save v(src) v(outp) v(outn) v(supply) i(Vdd) v(vcc) i(Lbond) v(xpa.vcb)
+ v(xpa.xcore.xq1.t) v(xpa.xcore.xq3.t)

.control
run

* measurement spans
let t_late  = held_stop - held_span
let t_early = t_late - held_gap
let t_eend  = held_stop - held_gap

* fundamental of the drive EMF and of the load voltage, one-bin DFT
let wt   = 2*pi*f0*time
let vout = v(outp) - v(outn)
let vs_c = v(src)*cos(wt)
let vs_s = v(src)*sin(wt)
let vo_c = vout*cos(wt)
let vo_s = vout*sin(wt)
meas tran vs_c_avg avg vs_c from=$&t_late to=$&held_stop
meas tran vs_s_avg avg vs_s from=$&t_late to=$&held_stop
meas tran vo_c_avg avg vo_c from=$&t_late to=$&held_stop
meas tran vo_s_avg avg vo_s from=$&t_late to=$&held_stop

* supply power at the chip's vcc pin and at the source
let pchip = v(vcc)*i(Lbond)
let psrc  = -v(supply)*i(Vdd)
meas tran pchip_w avg pchip from=$&t_late to=$&held_stop
meas tran psrc_w  avg psrc  from=$&t_late to=$&held_stop
meas tran isup_a  avg i(Lbond)  from=$&t_late to=$&held_stop
meas tran vcb_v   avg v(xpa.vcb) from=$&t_late to=$&held_stop

* Pav = |Vs|^2 / (8 Rs) and Pout = |Vout|^2 / (2 Rl), with |V|^2 = 4 (c^2 + s^2)
let pav_w   = (vs_c_avg^2 + vs_s_avg^2)/(2*50)
let pout_w  = 2*(vo_c_avg^2 + vo_s_avg^2)/100
let pav_dbm      = 10*log10(1000*pav_w)
let pout_dbm     = 10*log10(1000*pout_w)
let gain_db      = pout_dbm - pav_dbm
let pae_chip_pct = 100*(pout_w - pav_w)/pchip_w
let pae_src_pct  = 100*(pout_w - pav_w)/psrc_w
let pdc_chip_mw  = 1000*pchip_w
let pdc_src_mw   = 1000*psrc_w
let isup_ma      = 1000*isup_a
print pav_dbm pout_dbm gain_db pae_chip_pct pae_src_pct pdc_chip_mw pdc_src_mw isup_ma

* junction temperature rise of the output CE and CB arrays, and its drift
meas tran tj_ce_k    avg v(xpa.xcore.xq1.t) from=$&t_late  to=$&held_stop
meas tran tj_ce_prev avg v(xpa.xcore.xq1.t) from=$&t_early to=$&t_eend
meas tran tj_cb_k    avg v(xpa.xcore.xq3.t) from=$&t_late  to=$&held_stop
meas tran tj_cb_prev avg v(xpa.xcore.xq3.t) from=$&t_early to=$&t_eend
let tj_ce_drift_k_ns = (tj_ce_k - tj_ce_prev)/(1e9*held_gap)
let tj_cb_drift_k_ns = (tj_cb_k - tj_cb_prev)/(1e9*held_gap)
let tj_drift_k_ns = tj_ce_drift_k_ns
if abs(tj_cb_drift_k_ns) > abs(tj_ce_drift_k_ns)
  let tj_drift_k_ns = tj_cb_drift_k_ns
end
print tj_ce_k tj_cb_k tj_ce_drift_k_ns tj_cb_drift_k_ns tj_drift_k_ns

* waveforms for make held
let vs = v(src)
let tce = v(xpa.xcore.xq1.t)
let tcb = v(xpa.xcore.xq3.t)
set wr_singlescale
set wr_vecnames
wrdata held.txt vs vout pchip psrc tce tcb
.endc

.end
