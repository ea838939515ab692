* ------------------------------------------------------------------------------
* karvo_coil.sp
* Lumped coil with frequency-dependent loss
* ------------------------------------------------------------------------------
*
* Used for L_m, the decoupling strap, the centre-line joins and the lines
* between blocks. l is the inductance at f0. The series resistance rises from
* rdc at DC through a skin branch (rsk parallel to lsk). A drawn coil takes
* rdc, rsk and lsk from its EM fit; an estimated line leaves them at 0 and
* gets the loss of a coil of quality factor q at f0, with rdc a tenth of it.
* Both terminals carry cpad to the substrate.

.subckt karvo_coil a b params: l=33p q=12 f0=170e9 cpad=4f rdc=0 rsk=0 lsk=0
.param w0    = {2*3.14159265*f0}
.param rtot  = {w0*l/q}
.param rbase = {rdc > 0 ? rdc : 0.1*rtot}
.param rskin = {rsk > 0 ? rsk : rtot}
.param lskin = {lsk > 0 ? lsk : 3*rtot/w0}

* the skin branch adds rskin^2 lskin / (rskin^2 + (w0 lskin)^2) at f0, so
* lmain is trimmed by that and the coil is exactly l at f0
.param lmain = {l - rskin*rskin*lskin/(rskin*rskin + w0*w0*lskin*lskin)}

* series branch
L1 a   n1  {lmain}
R1 n1  n2  {rbase}
R2 n2  b   {rskin}
L2 n2  b   {lskin}

* terminal loads
XC1 a 0 cparasitic c={cpad}
XC2 b 0 cparasitic c={cpad}

.ends karvo_coil
