* ------------------------------------------------------------------------------
* karvo_drive_bias.sp
* Driver-stage bias mirror on the balun centre tap
* ------------------------------------------------------------------------------

.subckt karvo_drive_bias ib enb ctap vcc gnd

* reference unit at 1 mA
* The 56 ohm emitter resistor is VT ln 2 plus the 28 ohm internal emitter
* resistance of one unit, trimmed in simulation for the high-injection knee,
* so a unit at 1 mA has the VBE of an RF unit at 2 mA. Its VCE of 1.7 V
* dissipates what an RF unit does at 0.9 V, so both heat up alike.
XQ1 ib   base emit gnd npn13G2 Nx=1 m=1
XR1 emit gnd  gnd      rsil     w=4u     l=31u    b=0 m=1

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
