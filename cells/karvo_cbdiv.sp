* ------------------------------------------------------------------------------
* karvo_cbdiv.sp
* VBE-multiplier bias for the common-base bases
* ------------------------------------------------------------------------------

.subckt karvo_cbdiv en enb vcb vcc gnd

* VBE multiplier sense, 0.3 mA divider
* The ratio sets vcb to 2.37 VBE of a unit at 0.25 mA, which holds the CE
* collector between 0.92 and 1.08 V over the corners. Near 1 V the CE gains
* gain and peak PAE, and its trough under drive stays out of saturation.
XR1  vcb    sense  gnd rppd  w=1u l=14.1u b=0 m=1
XR2  sense  gnd    gnd rppd  w=1u l=10.3u b=0 m=1
XQ1  mirror sense  gnd gnd   npn13G2 Nx=1 m=1

* error mirror, 4:1
XMP1 mirror mirror vcc vcc   sg13_hv_pmos w=5u  l=1u    ng=1 m=4  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMP2 drive  mirror vcc vcc   sg13_hv_pmos w=5u  l=1u    ng=1 m=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XR3  drive  sink   gnd rppd  w=1u l=100u  b=0 m=1
XMN1 sink   en     gnd gnd   sg13_hv_nmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* pass device
* vcb sits too close to vcc for a follower, so a pMOS in a loop sources the
* base current. Its width keeps it near weak inversion for gm, and it still
* delivers 4 mA with 0.5 V across it.
XMP3 vcb    drive  vcc vcc   sg13_hv_pmos w=10u l=0.5u  ng=2 m=48 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* Miller compensation
XC1  drive  comp             cap_cmim w=40e-6 l=40e-6
XR4  comp   vcb    gnd rppd  w=2u l=6u    b=0 m=1

* output reservoir
* 10 pF holds vcb through fast rises of the CB base current, which the loop
* follows only up to tens of MHz. The cascode cells decouple their bases with
* small caps behind 30 ohm, so this is most of the vcb line capacitance.
XC2  vcb    gnd              cap_cmim w=82e-6 l=82e-6

* shutdown
XMP4 drive  en     vcc vcc   sg13_hv_pmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN2 vcb    enb    gnd gnd   sg13_hv_nmos w=4u  l=0.45u ng=1 m=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

.ends karvo_cbdiv
