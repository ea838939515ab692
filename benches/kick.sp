Karvo kick: current pulses into the bias and centre-tap nodes of the whole amplifier
* ------------------------------------------------------------------------------
* kick.sp
* Decay after common- and differential-mode kicks
* ------------------------------------------------------------------------------

.include ../cells/karvo_pa.sp
.include supply.sp
.param vdd=2.5

* decap strap, swept by the strap record
.param lstrap=15p

* enable through 1 kohm
Ven  endrv 0 {vdd}
Ren  endrv en 1k

* 50 ohm source at rfin, 100 ohm differential load
Rs   rfin 0    50
Rl   outp outn 100

Xpa  rfin outp outn iref en vcc 0 karvo_pa lstrap={lstrap}

* ==============================================================================
* Kicks
* ==============================================================================
* Each kick is a 1 mA doublet, 3 ps up and 3 ps down, so it carries no net
* charge and leaves the slow bias loops alone. The post script takes the
* responses in the order of the wrdata line, one tspace apart from tfirst, so
* that line, this list and the bench's --first and --spacing must agree.
.param tfirst=0.3n tspace=1.2n
.param tedge=3p ipk=1m
.func kick(n) {tfirst + n*tspace}

Ivcbc  0         xpa.vcb    pwl(0 0 {kick(0)} 0 {kick(0)+tedge} {ipk} {kick(0)+3*tedge} {-ipk} {kick(0)+4*tedge} 0)
Ivcbd  xpa.cvcbn xpa.cvcbp  pwl(0 0 {kick(1)} 0 {kick(1)+tedge} {ipk} {kick(1)+3*tedge} {-ipk} {kick(1)+4*tedge} 0)
Idtapc 0         xpa.dctap  pwl(0 0 {kick(2)} 0 {kick(2)+tedge} {ipk} {kick(2)+3*tedge} {-ipk} {kick(2)+4*tedge} 0)
Idtapd xpa.dinn  xpa.dinp   pwl(0 0 {kick(3)} 0 {kick(3)+tedge} {ipk} {kick(3)+3*tedge} {-ipk} {kick(3)+4*tedge} 0)
Ictapc 0         xpa.cctap  pwl(0 0 {kick(4)} 0 {kick(4)+tedge} {ipk} {kick(4)+3*tedge} {-ipk} {kick(4)+4*tedge} 0)
Ictapd xpa.cinn  xpa.cinp   pwl(0 0 {kick(5)} 0 {kick(5)+tedge} {ipk} {kick(5)+3*tedge} {-ipk} {kick(5)+4*tedge} 0)
Iout   0         outp       pwl(0 0 {kick(6)} 0 {kick(6)+tedge} {ipk} {kick(6)+3*tedge} {-ipk} {kick(6)+4*tedge} 0)

* ==============================================================================
* Analysis
* ==============================================================================
* Trapezoidal integration with steps of 0.5 ps at most, because gear adds
* numerical damping to a ring that must be seen to decay on its own.
.option method=trap
.tran 0.5p 8.7n 0 0.5p
.save v(xpa.vcb) v(xpa.cvcbp) v(xpa.cvcbn) v(xpa.dctap) v(xpa.dinp) v(xpa.dinn)
+ v(xpa.cctap) v(xpa.cinp) v(xpa.cinn) v(outp) v(outn) i(Vdd) v(xpa.cep)

.control
set num_threads=1
run

* bias before the first kick
meas tran isup_a   avg i(Vdd)     from=0.1n to=0.3n
meas tran vcb_v    avg v(xpa.vcb) from=0.1n to=0.3n
meas tran vce_ce_v avg v(xpa.cep) from=0.1n to=0.3n
let isup_ma = -1000*isup_a
print isup_ma

* responses, in kick order
let vcb_cm  = v(xpa.vcb)
let vcb_dm  = v(xpa.cvcbp) - v(xpa.cvcbn)
let dtap_cm = v(xpa.dctap)
let dtap_dm = v(xpa.dinp) - v(xpa.dinn)
let ctap_cm = v(xpa.cctap)
let ctap_dm = v(xpa.cinp) - v(xpa.cinn)
let out_p   = v(outp)
set wr_singlescale
set wr_vecnames
wrdata kick.txt vcb_cm vcb_dm dtap_cm dtap_dm ctap_cm ctap_dm out_p
.endc

.end
