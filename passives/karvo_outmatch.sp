* ------------------------------------------------------------------------------
* karvo_outmatch.sp
* Output transformer match to 100 ohm differential
* ------------------------------------------------------------------------------

* Two mirrored half-transformers, one beside each half of the core, fitted to
* EM (doc/records/em_out_xfmr.txt). The CB collector buses are 76 um apart, so
* one loop across them would be about 100 pH; each half instead takes its
* primary from the outp bus to its own vcc tap and its secondary from the
* output to the plane. The halves are too far apart to couple. Values are per
* half; the primary taps of both halves meet at pct.
.param out_lph=12.91986p  out_lsh=13.83806p out_kd=-0.340807
.param out_rdcp=0.088124  out_rdcs=0.139151 out_rskp=0.7763291 out_rsks=1.043851
.param out_lskp=2.281305p out_lsks=3.041056p out_cx=1.65636f out_cs=0 out_cpct=3.894895f

.subckt karvo_outmatch p1 p2 pct outp outn gnd params: csh=37.16f cstrip=2.7f

* transformer
* the bus's shunt at p1 stays with the extraction; cstrip is the primary
* strip beyond the core, 7 by 19 um of TopMetal1, from the kit's area and
* fringe capacitance to the substrate
XT1 p1 p2 pct outp outn gnd gnd karvo_xfmr_fit lph={out_lph} lsh={out_lsh} khp=0 khs=0
+ kd={out_kd} kx=0 rdcp={out_rdcp} rdcs={out_rdcs} rskp={out_rskp} rsks={out_rsks}
+ lskp={out_lskp} lsks={out_lsks} cx={out_cx} cp={cstrip} cs={out_cs} cpct={2*out_cpct} csct=0

* output tuning, one MIM from each output to the plane; 37.16 fF came from
* the same search as the interstage and balun, for row s21_mismatch at tt
XC1 outp gnd cap_cmim w={sqrt(csh/1.5e-3)} l={sqrt(csh/1.5e-3)}
XC2 outn gnd cap_cmim w={sqrt(csh/1.5e-3)} l={sqrt(csh/1.5e-3)}

.ends karvo_outmatch
