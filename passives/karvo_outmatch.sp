* ------------------------------------------------------------------------------
* karvo_outmatch.sp
* Output transformer match to 100 ohm differential
* ------------------------------------------------------------------------------

.subckt karvo_outmatch p1 p2 pct outp outn gnd params: lp=27.04p ls=24.19p c2=4.566f

* transformer
* presents the output stage with its load line at 15 mA a side and tunes out
* its collector capacitance; 36 and 35.5 pH with 6.7 fF gave the highest
* peak PAE at tt on the extracted core in a grid over the windings and the
* tuning capacitor. The secondary centre tap is at gnd, so the
* outputs sit at 0 V DC
XT1 p1 p2 pct outp outn gnd gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

* secondary tuning
XC2 outp outn cap_cmim w={sqrt(c2/1.5e-3)} l={sqrt(c2/1.5e-3)}

.ends karvo_outmatch
