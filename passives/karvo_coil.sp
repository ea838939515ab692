* ------------------------------------------------------------------------------
* karvo_coil.sp
* Lumped coil with frequency-dependent loss
* ------------------------------------------------------------------------------
*
* Used for L_m, the decoupling strap, the centre-line joins and the lines
* between blocks. The series resistance rises from rdc to about w0 l / q at f0
* through a skin branch (rskin parallel to lskin), so the loss at 170 GHz is
* that of a coil of quality factor q, while the DC drop stays small. Both
* terminals carry the kit's wire load to the substrate, which follows the
* capacitor corner.

.subckt karvo_coil a b params: l=33p q=12 f0=170e9 cpad=4f
.param w0    = {2*3.14159265*f0}
.param rtot  = {w0*l/q}
.param rdc   = {0.1*rtot}
.param rskin = {rtot}
.param lskin = {3*rskin/w0}
.param lmain = {l - 0.3*rskin/w0}

* series branch
* with w0 lskin = 3 rskin the skin branch gives 0.9 rskin of resistance
* and 0.3 rskin of reactance at f0, so lmain is trimmed by that amount
L1 a   n1  {lmain}
R1 n1  n2  {rdc}
R2 n2  b   {rskin}
L2 n2  b   {lskin}

* terminal loads
XC1 a 0 cparasitic c={cpad}
XC2 b 0 cparasitic c={cpad}

.ends karvo_coil
