* ------------------------------------------------------------------------------
* karvo_interstage.sp
* Interstage transformer, driver to output stage
* ------------------------------------------------------------------------------

.subckt karvo_interstage p1 p2 pct s1 s2 sct gnd params: lp=61.4p ls=6.8p

* transformer
* about 9:1 in inductance, so the driver sees near 250 ohm differential (its
* load line at 8 mA a side) while the output stage input is near 13 ohm; the
* device capacitances on both sides tune it without extra capacitors. Both
* windings came from a search for the most S21 at the band's low point, at
* tt and twice weighted at slow_hot, which centres the band for slow devices
XT1 p1 p2 pct s1 s2 sct gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

.ends karvo_interstage
