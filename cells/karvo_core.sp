* ------------------------------------------------------------------------------
* karvo_core.sp
* Output cascode with its mirror and CB decoupling
* ------------------------------------------------------------------------------
*
* The middle nodes leave the cell as cep/cen (CE collectors) and ebp/ebn
* (CB emitters), so that L_m stays a lumped coil outside the drawn core. Each
* half has its own CB base feed (vcbp, vcbn).

.subckt karvo_core inp inn ctap cep cen ebp ebn outp outn ib enb vcbp vcbn
+ vcc gnd

* ==============================================================================
* Common-emitter pair
* ==============================================================================
* 12 units a side at 1.2 mA, so that a unit's 1.97 mA at the top of the
* compress ramp stays within the five Via1 of its collector bar; emitters
* straight to gnd, because emitter resistance costs gain at 170 GHz
XQ1 cep inp gnd gnd npn13G2 Nx=1 m=12
XQ2 cen inn gnd gnd npn13G2 Nx=1 m=12

* middle-node capacitors
* 42 fF of MIM on each CE collector, so that the formula comes within 10 %
* of the 12.2 pH that the drawn join and the core's own buses give (the join
* can't loop further inside the ground plane's opening); a larger MIM matches
* the formula more closely but costs peak PAE and gain
XC4 cep gnd cap_cmim w=7.8e-6 l=3.6e-6
XC5 cen gnd cap_cmim w=7.8e-6 l=3.6e-6

* ==============================================================================
* Common-base pair
* ==============================================================================
* 12 units a side, as the CE pair: at 1.9 mA under drive a CB unit's
* collector also needs its five Via1
XQ3 outp nbasep ebp gnd npn13G2 Nx=1 m=12
XQ4 outn nbasen ebn gnd npn13G2 Nx=1 m=12

* CB base decoupling
* 249 fF in twelve pieces along each side's base buses, each returned to the
* gnd plane beside it, so that the CB base is an RF ground without a
* differential loop through the centre line
XC1 nbasep gnd cap_cmim w=4.8e-6 l=2.8e-6 m=12
XC2 nbasen gnd cap_cmim w=4.8e-6 l=2.8e-6 m=12

* CB base feed
* 30 ohm of rsil between the decap and the vcb line, so the decap and the
* inductance of the line back to the other half form no high-Q tank (it
* rang near 40 GHz with K below 1); the DC drop is under 1 mV at rest
XR9  vcbp nbasep gnd rsil w=2e-6 l=7.3e-6 b=0 m=1
XR10 vcbn nbasen gnd rsil w=2e-6 l=7.3e-6 b=0 m=1

* ==============================================================================
* Bias mirror
* ==============================================================================
* reference unit at ibo = 1.2 mA, the CE units' own current density; the
* rppd in its collector drops about 0.8 V, so it also sits at the CE's VCE
* of 0.9 V and self-heats as they do, which keeps the 12:1 ratio over
* temperature. The rppd is 2.2 um wide, so that it and the Metal1 of its
* terminals carry 2 mA within the process specification's 1.2 and 1 mA per um
XQ5 ncol nref gnd   gnd npn13G2 Nx=1 m=1
XR5 ib   ncol gnd   rppd w=2.2e-6 l=5.28e-6 b=0 m=1
XQ6 vcc  ib   nhelp gnd npn13G2 Nx=1 m=1
XR2 nhelp nref gnd  rsil w=2e-6 l=2e-6 b=0 m=1

* helper pull-down
* 0.2 mA keeps the follower fast when the CE base current is small
XR3 nhelp gnd gnd rppd w=1e-6 l=16e-6 b=0 m=1

* base ballast into the interstage centre tap
XR4 nhelp ctap gnd rsil w=4e-6 l=2.5e-6 b=0 m=1

* common-mode decoupling of the centre tap
XC3 ctap gnd cap_cmim w=20e-6 l=20e-6

* off clamps
* ctap pulls the CE bases to gnd with en low, so no device floats near BVCEO;
* ib is clamped too, because with no path but the helper's base it held its
* power-up charge and kept the helper on against the ctap clamp
XM1 ctap enb gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 as=3.4e-12 ad=1.9e-12
+ ps=14.6e-6 pd=7.6e-6
XM2 ib   enb gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.68e-12 ad=0.68e-12
+ ps=4.68e-6 pd=4.68e-6

* antenna diode on the clamps' gates, so that the long enb line does not
* charge them in processing. It is p+ in an n-well on vcc: the n+ diode's
* 0.7 us transit time stalled every transient in which enb switched
XD1 enb vcc dpantenna l=0.78e-6 w=0.78e-6

.ends karvo_core
