* ------------------------------------------------------------------------------
* karvo_drive_bias.sp
* Driver-stage bias mirror on the balun centre tap
* ------------------------------------------------------------------------------

.subckt karvo_drive_bias ib enb ctap vcc gnd

* reference unit at 2 mA
* It runs at the RF units' own density, so no emitter resistor sets the ratio
* and the resistor corner cannot move it. The rppd in its collector drops
* about 0.7 V, so it sits at the RF units' VCE near 1 V and self-heats as
* they do; 2.2 um of width carries the 2 mA within 1.2 mA per um.
XQ1 ncol base gnd  gnd npn13G2 Nx=1 m=1
XR1 ib   ncol gnd      rppd     w=2.2u   l=2.97u  b=0 m=1

* beta helper, 0.1 mA bleed
XQ2 vcc  ib   base gnd npn13G2 Nx=1 m=1
XR2 base gnd  gnd      rppd     w=1u     l=34u    b=0 m=1

* centre-tap feed
* 9 ohm keeps the base-current drop below 1 mV.
XR3 base ctap gnd      rsil     w=4u     l=4u     b=0 m=1
XC1 ctap gnd           cap_cmim w=20e-6  l=20e-6

* shutdown clamps
* ib is clamped too, so the helper never sees vcc with an open base.
XMN1 ib   enb gnd gnd  sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 ctap enb gnd gnd  sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends karvo_drive_bias
