* ------------------------------------------------------------------------------
* karvo_decap.sp
* Damped MIM decoupling bank on vcc
* ------------------------------------------------------------------------------

.subckt karvo_decap vcc gnd

* stiff bank beside the centre taps
* 8 x (30 um)^2 cap_cmim = 8 x 1.35 pF = 10.8 pF, low ESR for the RF return
XC1 vcc gnd cap_cmim w=30e-6 l=30e-6 m=8

* damped bank
* 16 x 1.35 pF = 21.6 pF through 4 ohm of rsil; with a 0.6 nH bond wire the
* supply resonance sits near 1 GHz and sqrt(L/C) is about 5 ohm, so the series
* resistor takes the Q of that tank to about 1
XC2 vcc damp cap_cmim w=30e-6 l=30e-6 m=16
XR1 damp gnd gnd rsil w=10e-6 l=5.7e-6 b=0 m=1

.ends karvo_decap
