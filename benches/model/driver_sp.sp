Karvo model block: driver stage S-parameters, balun to the output stage's bases
* ------------------------------------------------------------------------------
* driver_sp.sp
* Driver stage in its networks, 1 to 300 GHz
* ------------------------------------------------------------------------------

.include ../../cells/karvo_pa.sp
.include stages.sp
.include ../supply.sp
.param vdd=2.5

Ven  endrv 0 {vdd}
Ren  endrv en 1k

Xstage rfin cinp cinn iref en vcc 0 karvo_driver_stage

* ports: 50 ohm at rfin, 50 ohm floating across the output stage's bases
V1 rfin 0    dc 0 ac 1 portnum 1 z0 50
V2 cinp cinn dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
tran 1p 1n
meas tran isup_a avg i(Vdd) from=0.5n to=1n
let isup_ma = -1000*isup_a
print isup_ma

* The .sp operating point starts from a reset circuit, as the transient's
* did. From the state that the transient left, its gmin stepping failed at
* fast_hot and logged a singular matrix.
reset
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata driver_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
