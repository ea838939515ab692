* ------------------------------------------------------------------------------
* karvo_cbdiv.sp
* VBE-multiplier bias for the common-base bases
* ------------------------------------------------------------------------------

.subckt karvo_cbdiv en enb vcb sense vcc gnd

* VBE multiplier sense, 0.3 mA divider
* The ratio sets vcb to 2.37 VBE of a unit at 0.25 mA, which holds the CE
* collector between 0.92 and 1.08 V over the corners. Near 1 V the CE gains
* gain and peak PAE, and its trough under drive stays out of saturation.
* The divider hangs from its own pin, joined to vcb at the level above, so
* that a testbench can break the loop there.
XR1  sense  tap    gnd rppd  w=1u l=14.1u b=0 m=1
XR2  tap    gnd    gnd rppd  w=1u l=10.3u b=0 m=1
XQ1  mirror tap    gnd gnd   npn13G2 Nx=1 m=1

* error mirror, 4:1
XMP1 mirror mirror vcc vcc   sg13_hv_pmos w=5u  l=1u    ng=1 m=4  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMP2 drive  mirror vcc vcc   sg13_hv_pmos w=5u  l=1u    ng=1 m=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XR3  drive  load   gnd rppd  w=1u l=100u  b=0 m=1
XMN1 load   en     gnd gnd   sg13_hv_nmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* pass device
* vcb sits too close to vcc for a follower, so a pMOS in a loop sources the
* base current. Its width keeps it near weak inversion for gm, and it still
* delivers 4 mA with 0.5 V across it.
XMP3 vcb    drive  vcc vcc   sg13_hv_pmos w=10u l=0.5u  ng=2 m=48 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* sink
* Under drive the CB bases return their avalanche current into vcb, and the
* pass device can only source. A replica of the pass device at a quarter of
* its width is subtracted from a quarter of the sense current, and whatever
* the sense current exceeds it by is sunk 8 times over from vcb. At rest the
* replica wins, so the sink carries nothing at tt and 38 uA at fast_hot.
XMP5 rep    drive  vcc vcc   sg13_hv_pmos w=10u l=0.5u  ng=2 m=12 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMN5 rep    rep    gnd gnd   sg13_hv_nmos w=2u  l=1u    ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN6 excess rep    gnd gnd   sg13_hv_nmos w=2u  l=1u    ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP6 excess mirror vcc vcc   sg13_hv_pmos w=5u  l=1u    ng=1 m=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* short channels keep the sink mirror's pole above the loop's crossover
XMN3 excess excess gnd gnd   sg13_hv_nmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN4 vcb    excess gnd gnd   sg13_hv_nmos w=2u  l=0.45u ng=1 m=8  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Miller compensation
* 5.4 pF with 390 ohm in series. With the sink on, the loop crosses over near
* 100 MHz, and the former 2.4 pF with 780 ohm left 48 deg of margin where the
* sink takes over from the pass device (slow_cold).
XC1  drive  comp             cap_cmim w=60e-6 l=60e-6
XR4  comp   vcb    gnd rppd  w=2u l=3u    b=0 m=1

* output reservoir
* 10 pF holds vcb through fast rises of the CB base current, which the loop
* follows only up to tens of MHz. The cascode cells decouple their bases with
* small caps behind 30 ohm, so this is most of the vcb line capacitance.
XC2  vcb    gnd              cap_cmim w=82e-6 l=82e-6

* shutdown
* XMP4 is wide because it must charge the Miller cap and the pass gate to vcc
* after power-up with en low; at 2 um it took 150 ns, while the pass device
* held vcb near 1 V against XMN2 (slow_cold).
XMP4 drive  en     vcc vcc   sg13_hv_pmos w=10u l=0.45u ng=2 m=1  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMN2 vcb    enb    gnd gnd   sg13_hv_nmos w=4u  l=0.45u ng=1 m=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.ends karvo_cbdiv
