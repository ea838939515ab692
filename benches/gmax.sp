Karvo gain bound: bare unit cascodes and the input balun at 170 GHz
* ------------------------------------------------------------------------------
* gmax.sp
* Bare unit cascode Gmax and U, balun loss
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.param vdd=2.5

* CE collector held at vce_ce, near the design's 0.94 V at tt
.param vce_ce=0.95

* ==============================================================================
* Bare unit cascodes
* ==============================================================================
* One npn13G2 unit over another with no passives. An ideal source pulls the
* emitter current, and 1 nF holds the emitter at RF ground; the whole cascode
* rides on the emitter's DC level, so every terminal keeps the design's
* voltage to it. A forced current converged at every corner, where a base
* servo ran the self-heating into NaN at 85 C.
Vcc   vcc 0 {vdd}

.subckt unit_cascode base coll vcc params: iset=2m vce=0.95
Lbase 0    base 1
XQce  mid  base emit emit npn13G2 Nx=1 m=1
Iemit emit rail {iset}
Vrail rail 0    -3
Cemit emit 0    1n
XQcb  coll vcb  mid  emit npn13G2 Nx=1 m=1
Bcb   cbias 0   V = v(emit) + {vce} + 0.9 + 0.3*tanh(20*({vce} - v(mid) + v(emit)))
Lcb   cbias vcb 1
Ccb   vcb  0    1n
Bcoll feed 0    V = v(vcc) + v(emit)
Lcoll feed coll 1
.ends unit_cascode

Xu15 b15 c15 vcc unit_cascode iset=1.5m vce={vce_ce}
Xu20 b20 c20 vcc unit_cascode iset=2.0m vce={vce_ce}
Xu25 b25 c25 vcc unit_cascode iset=2.5m vce={vce_ce}

* ports through DC blocks
Cb15 p1 b15 10p
Cc15 p2 c15 10p
Cb20 p3 b20 10p
Cc20 p4 c20 10p
Cb25 p5 b25 10p
Cc25 p6 c25 10p
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
V5 p5 0 dc 0 ac 1 portnum 5 z0 50
V6 p6 0 dc 0 ac 1 portnum 6 z0 50

* ==============================================================================
* Input balun
* ==============================================================================
* secondary centre tap at RF ground, as the driver mirror's decap holds it
Xbalun rfin dinp dinn 0 0 karvo_balun
V7 rfin 0    dc 0 ac 1 portnum 7 z0 50
V8 dinp dinn dc 0 ac 1 portnum 8 z0 100

.control
set num_threads=1
op
let vce15_v = v(xu15.mid) - v(xu15.emit)
let vce25_v = v(xu25.mid) - v(xu25.emit)
print vce15_v vce25_v

sp lin 21 160e9 180e9
set wr_singlescale
set wr_vecnames
wrdata gmax.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_3_4 S_4_4 S_5_5 S_6_5 S_5_6 S_6_6 S_7_7 S_8_7 S_7_8 S_8_8
.endc

.end
