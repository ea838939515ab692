Karvo model block: balun, interstage and output match alone, bias blocks alone
* ------------------------------------------------------------------------------
* passives.sp
* Passive networks and shared bias for the model
* ------------------------------------------------------------------------------

.include ../../cells/karvo_pa.sp
.include ../supply.sp
.param vdd=2.5

* ==============================================================================
* Bias blocks alone
* ==============================================================================
* Both stage decks carry these blocks too, so the model takes their current
* from here once. The core mirror's reference output is left open, as in the
* driver stage's deck.
Ven    endrv 0 {vdd}
Ren    endrv en 1k
Xref   iref en ibd ibo enb vcc 0 karvo_ref
Xdbias ibd enb dctap vcc 0       karvo_drive_bias
Xcbdiv en enb vcb vcb vcc 0      karvo_cbdiv
Xdecap vcc 0                     karvo_decap

* ==============================================================================
* Passive networks
* ==============================================================================
* centre taps to gnd; the stage decks carry the real bias feeds, and the
* cascade of the model cancels the difference
Xbalun b_in b_p b_n 0 0           karvo_balun
Xis    i_p1 i_p2 0 i_s1 i_s2 0 0  karvo_interstage
Xout   o_p1 o_p2 0 o_p o_n 0      karvo_outmatch

* ports: 50 ohm everywhere but the 100 ohm load
V1 b_in 0    dc 0 ac 1 portnum 1 z0 50
V2 b_p  b_n  dc 0 ac 1 portnum 2 z0 50
V3 i_p1 i_p2 dc 0 ac 1 portnum 3 z0 50
V4 i_s1 i_s2 dc 0 ac 1 portnum 4 z0 50
V5 o_p1 o_p2 dc 0 ac 1 portnum 5 z0 50
V6 o_p  o_n  dc 0 ac 1 portnum 6 z0 100

.control
set num_threads=1

* bias current from a short transient
tran 1p 1n
meas tran isup_a avg i(Vdd) from=0.5n to=1n
let ibias_ma = -1000*isup_a
print ibias_ma

* The .sp operating point starts from a reset circuit, as the transient's
* did. From the state that the transient left, its gmin stepping failed at
* fast_hot and logged a singular matrix.
reset
sp lin 300 1e9 300e9
set wr_singlescale
set wr_vecnames
wrdata passives.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4 S_5_5 S_6_5 S_5_6 S_6_6
.endc

.end
