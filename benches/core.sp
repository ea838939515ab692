Karvo core alone: output CE collector current from the core's own mirror
* ------------------------------------------------------------------------------
* core.sp
* Drawn core in its bias, one CE collector current
* ------------------------------------------------------------------------------

.include ../cells/karvo_core.sp
.param vdd=2.5

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd   supply 0     {vdd}
Lbond supply bond  0.6n
Rbond bond   vcc   0.2

* mirror reference as karvo_ref sources it, CB bases at the regulator's level
Iib   vcc    ib    1.2m
Vcb   vcb    0     1.8
Venb  enb    0     0

* ------------------------------------------------------------------------------
* Core, with its outer networks as their DC paths
* ------------------------------------------------------------------------------

* interstage secondary halves
Rip   ctap   inp   1
Rin   ctap   inn   1

* L_m
Vmp   ebp    nmp   0
Rlmp  nmp    cep   0.5
Rlmn  ebn    cen   0.5

* output match primary
Rop   vcc    outp  1
Ron   vcc    outn  1

Xcore inp inn ctap cep cen ebp ebn outp outn ib enb vcb vcb vcc 0 karvo_core

* ------------------------------------------------------------------------------
* Transient and figure
* ------------------------------------------------------------------------------

* 30 ns is six thermal time constants of a unit, so self-heating has settled
.tran 10p 30n
.save i(Vmp)

.control
run
meas tran icore_a avg i(Vmp) from=25n to=30n
let icore_ma = 1000*icore_a
print icore_ma
.endc

.end
