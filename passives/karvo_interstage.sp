* ------------------------------------------------------------------------------
* karvo_interstage.sp
* Interstage transformer, driver to output stage
* ------------------------------------------------------------------------------

.subckt karvo_interstage p1 p2 pct s1 s2 sct gnd params: lp=66p ls=7p

* transformer
* about 9.4:1 in inductance; the driver's load line (8 mA a side) was set
* near 250 ohm differential at 7.3:1, and the secondary was shortened for
* the drawn core's input wiring (design notes, section 14); the device
* capacitances on both sides tune it without extra capacitors
XT1 p1 p2 pct s1 s2 sct gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

.ends karvo_interstage
