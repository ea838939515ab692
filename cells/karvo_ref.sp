* ------------------------------------------------------------------------------
* karvo_ref.sp
* Enable inverter and pMOS bias current mirror
* ------------------------------------------------------------------------------

.subckt karvo_ref iref en ibd ibo enb vcc gnd

* enable inverter
XMP1 enb  en   vcc  vcc  sg13_hv_pmos w=4u  l=0.45u ng=1 m=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMN1 enb  en   gnd  gnd  sg13_hv_nmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* reference diode, 2 units at 50 uA
* Unit 10u/0.5u sits at a VSG near 1.0 V (1.15 V at ss and 0 C), so the
* outputs saturate below 0.35 V and keep ibd up to 2.0 V at vcc = 2.375 V.
XMP2 gate gate vcc  vcc  sg13_hv_pmos w=10u l=0.5u  ng=2 m=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* reference switch
* Its n-well is tied to gate rather than vcc. With the back bias of a
* vcc well it needed twice the width and still left iref 1.5 V below vcc.
XMP3 iref enb  gate gate sg13_hv_pmos w=10u l=0.45u ng=2 m=4  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* shutdown
* The host keeps sinking its 100 uA when en is low, so XMP5 supplies it then
* and holds iref just below vcc.
XMP4 gate en   vcc  vcc  sg13_hv_pmos w=2u  l=0.45u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP5 iref en   vcc  vcc  sg13_hv_pmos w=4u  l=0.45u ng=1 m=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* outputs
* ibd 2 mA (40 units) into the driver mirror and ibo 1.2 mA (24 units) into
* the core mirror, each into a reference unit at its RF units' density
XMP6 ibd  gate vcc  vcc  sg13_hv_pmos w=10u l=0.5u  ng=2 m=40 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMP7 ibo  gate vcc  vcc  sg13_hv_pmos w=10u l=0.5u  ng=2 m=24 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

.ends karvo_ref
