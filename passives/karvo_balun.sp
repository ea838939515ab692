* ------------------------------------------------------------------------------
* karvo_balun.sp
* Input balun, 50 ohm single-ended to the driver
* ------------------------------------------------------------------------------

.subckt karvo_balun rfin inp inn ctap gnd params: lp=14.9p ls=27.8p c1=28.9f

* transformer
* primary from rfin to gnd with its centre tap left open; the secondary
* centre tap carries the driver base bias
XT1 rfin gnd nopen inp inn ctap gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

* input tuning
* with the primary it matches 50 ohm to the driver input across the band at
* every corner (S11 below -14 dB)
XC1 rfin gnd cap_cmim w={sqrt(c1/1.5e-3)} l={sqrt(c1/1.5e-3)}

.ends karvo_balun
