* ------------------------------------------------------------------------------
* karvo_interstage.sp
* Interstage transformer, driver to output stage
* ------------------------------------------------------------------------------

.subckt karvo_interstage p1 p2 pct s1 s2 sct gnd params: lp=62.18p ls=5.275p

* transformer
* about 8:1 in inductance, so the driver sees near 250 ohm differential (its
* load line at 8 mA a side) while the output stage input is near 13 ohm; the
* device capacitances on both sides tune it without extra capacitors. Both
* windings and the balun came from a search on the extracted core for the
* most S21 at the band's low point in the worst of the 10 mismatch samples
* at tt
XT1 p1 p2 pct s1 s2 sct gnd karvo_xfmr lp={lp} ls={ls} k=0.7 kh=0.4 q=12

.ends karvo_interstage
