* ------------------------------------------------------------------------------
* karvo_xfmr.sp
* Lumped centre-tapped transformer, stacked windings
* ------------------------------------------------------------------------------
*
* Each winding is two coupled halves, so its centre tap carries the common
* mode as a real winding does. lp and ls are the differential inductances,
* k the differential coupling and kh the coupling between the two halves of
* one winding. The cross terms are k kh, so the coupling seen from the
* differential ports is exactly k. Each half carries the loss branch of
* karvo_coil, sized so that the differential winding has quality factor q at
* f0. Every terminal has 4 fF to the substrate and each primary end 5 fF to
* the secondary end stacked over it.

.subckt karvo_xfmr p1 p2 pct s1 s2 sct gnd params: lp=100p ls=100p k=0.7 kh=0.4 q=12 f0=170e9
+ cpad=4f cx=5f
.param w0   = {2*3.14159265*f0}
.param lph  = {lp/(2*(1+kh))}
.param lsh  = {ls/(2*(1+kh))}
.param rph  = {w0*lp/(2*q)}
.param rsh  = {w0*ls/(2*q)}
.param main = {1 - 0.3*(1+kh)/q}

* primary halves
LP1 p1  np1  {lph - 0.3*rph/w0}
RP1 np1 mp1  {0.1*rph}
RP2 mp1 pct  {rph}
LP2 mp1 pct  {3*rph/w0}
LP3 pct np3  {lph - 0.3*rph/w0}
RP3 np3 mp3  {0.1*rph}
RP4 mp3 p2   {rph}
LP4 mp3 p2   {3*rph/w0}

* secondary halves
LS1 s1  ns1  {lsh - 0.3*rsh/w0}
RS1 ns1 ms1  {0.1*rsh}
RS2 ms1 sct  {rsh}
LS2 ms1 sct  {3*rsh/w0}
LS3 sct ns3  {lsh - 0.3*rsh/w0}
RS3 ns3 ms3  {0.1*rsh}
RS4 ms3 s2   {rsh}
LS4 ms3 s2   {3*rsh/w0}

* coupling
* the skin branches are not coupled, so the main inductors are coupled more
* tightly by 1/main to give k and kh at the terminals
K1 LP1 LP3 {kh/main}
K2 LS1 LS3 {kh/main}
K3 LP1 LS1 {k/main}
K4 LP3 LS3 {k/main}
K5 LP1 LS3 {k*kh/main}
K6 LP3 LS1 {k*kh/main}

* terminal and interwinding capacitance
XC1 p1  gnd cparasitic c={cpad}
XC2 p2  gnd cparasitic c={cpad}
XC3 pct gnd cparasitic c={cpad}
XC4 s1  gnd cparasitic c={cpad}
XC5 s2  gnd cparasitic c={cpad}
XC6 sct gnd cparasitic c={cpad}
XC7 p1  s1  cparasitic c={cx}
XC8 p2  s2  cparasitic c={cx}

.ends karvo_xfmr

* ------------------------------------------------------------------------------
* Fitted form
* ------------------------------------------------------------------------------
*
* The form that the EM fit fills in: each half of a winding is its main
* inductance (lph, lsh), rdc and a skin branch (rsk parallel to lsk), and only
* the main inductances are coupled. khp and khs couple a winding's halves, kd
* each primary half with the secondary half stacked over it, and kx each with
* the other. The couplings' signs follow the dot at the first node of each
* half, as in the fit. cx joins p1 to s1 and p2 to s2; the terminal
* capacitances are the structure's own, without the buses that the extraction
* holds.

.subckt karvo_xfmr_fit p1 p2 pct s1 s2 sct gnd params: lph=13.5p lsh=15.5p khp=0 khs=0 kd=0.6
+ kx=0 rdcp=0.02 rdcs=0.02 rskp=1 rsks=1 lskp=1p lsks=1p cx=0 cp=0 cs=0 cpct=0 csct=0

* primary halves
LP1 p1  np1  {lph}
RP1 np1 mp1  {rdcp}
RP2 mp1 pct  {rskp}
LP2 mp1 pct  {lskp}
LP3 pct np3  {lph}
RP3 np3 mp3  {rdcp}
RP4 mp3 p2   {rskp}
LP4 mp3 p2   {lskp}

* secondary halves
LS1 s1  ns1  {lsh}
RS1 ns1 ms1  {rdcs}
RS2 ms1 sct  {rsks}
LS2 ms1 sct  {lsks}
LS3 sct ns3  {lsh}
RS3 ns3 ms3  {rdcs}
RS4 ms3 s2   {rsks}
LS4 ms3 s2   {lsks}

* coupling
K1 LP1 LP3 {khp}
K2 LS1 LS3 {khs}
K3 LP1 LS1 {kd}
K4 LP3 LS3 {kd}
K5 LP1 LS3 {kx}
K6 LP3 LS1 {kx}

* terminal and interwinding capacitance
XC1 p1  gnd cparasitic c={cp}
XC2 p2  gnd cparasitic c={cp}
XC3 pct gnd cparasitic c={cpct}
XC4 s1  gnd cparasitic c={cs}
XC5 s2  gnd cparasitic c={cs}
XC6 sct gnd cparasitic c={csct}
XC7 p1  s1  cparasitic c={cx}
XC8 p2  s2  cparasitic c={cx}

.ends karvo_xfmr_fit
