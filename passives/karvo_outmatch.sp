* ------------------------------------------------------------------------------
* karvo_outmatch.sp
* Output transformer match to 100 ohm differential
* ------------------------------------------------------------------------------

.subckt karvo_outmatch p1 p2 pct outp outn gnd params: lp=31p ls=30p c2=6f

* transformer
* presents the output stage with about 100 ohm differential, its load line
* at 20 mA a side, and tunes out its device capacitance and the drawn core's
* 21 fF of output wiring (primary shortened from 36 pH, design notes,
* section 14); the secondary centre tap is at gnd, so the outputs sit at 0 V
* DC
XT1 p1 p2 pct outp outn gnd gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

* secondary tuning
XC2 outp outn cap_cmim w={sqrt(c2/1.5e-3)} l={sqrt(c2/1.5e-3)}

.ends karvo_outmatch
