============
Design notes
============

Each entry records a design failure met while building the first cut: what
failed, the cause and the fix. Figures come from scratch runs of the
schematic at tt unless an entry says otherwise.

1. Output mirror ratio off by 40%
=================================

The first core mirror had its reference unit at 1 mA with an 18 ohm rsil
emitter resistor (VT ln 2), and gave 12.7 mA a side instead of 20 mA. The
reference sat at a VCE of 1.7 V behind its beta helper, so it ran hotter than
the CE units at 0.9 V and needed less VBE for its current. The reference unit
now runs at the CE units' own density, with an rppd in its collector that
drops it to the CE's VCE. At 2 mA the ratio then held from 0 to 85 C (40.9 to
42.2 mA for both sides). karvo_ref sources the reference current into ibo,
now 1.5 mA (note 7).

2. CB base tank near 40 GHz
===========================

With the per-half coils of the second review, the driver alone showed Rollet
K near -0.9 around 40 GHz. The CB decap, the coil back to the other half
through vcb and the coil through cbgnd formed a parallel tank at the CB base.
A 30 ohm rsil now feeds each CB base from vcb, so the vcb path no longer
closes a high-Q loop. Its DC drop is under 1 mV at rest.

3. Tied output stage unstable, output stage gain low
====================================================

With a 1 pF decap at each CB base and 10 pH back to the other half, the base
of the output CB device was inductive at 170 GHz. The tied stage had K of -0.8
and the stage with L_m lost about 1 dB of Gmax. The decap is now 91 fF, which
is series-resonant with the 10 pH path at 170 GHz. The tied stage is then
stable (K 2.1) and the stage with L_m gains about 0.7 dB. The coil value is an
estimate, so the decap must be resized from the drawn path.

4. L_m lowers the gain
======================

The formula on the operating-point capacitances of the bare middle node, with
the output stage at 2 mA a unit, gives Cm1 = 134.8 fF (the CB's diffusion and
junction capacitance plus wiring) and Cm2 = 24.1 fF, so L_m = 43 pH. The
amplifier's S21 at 170 GHz then fell to 10.4 dB against 15.2 dB with 20 pH.
The CB emitter is a low impedance (1/gm of about 1.3 ohm a side), so Cm1
shunts little current, and the coil mostly adds an inductive load to the CE
collector, which raises its Miller feedback. A 40 fF MIM on each CE collector
raises Cm2, so the formula gives about 20 pH and the CE collector swings
less. With the output stage at 1.5 mA a unit (note 7), Cm1 is 117.1 fF and
Cm2 63.7 fF, and L_m is 21.2 pH.

The L_m sweep at tt (doc/records/lm_sweep.csv, made by ``make lm-sweep`` from
the lm bench on the schematic) shows S21 of the stage in its networks never
above the tied stage: 0.06 dB below it at 5 pH, then falling by about 0.4 dB
a pH. Gmax of the embedded stage falls from 9.1 dB tied to 3.1 dB at 21.2 pH.
S21 of the stage with L_m can never exceed that Gmax. A step of 1.5 dB would
then need the tied stage, whose Gmax is 9.1 dB, to lose at least 7.5 dB to
mismatch in the same networks, which the broadband transformers do not cause
(it loses 3.1 dB now). The row is therefore not expected to be met with L_m
at the formula's value in this kit's model. Attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - L_m
     - Gain step at tt
   * - 1: formula on the bare middle node, networks tuned for 33 pH
     - 33 pH (plan's estimate)
     - -7.27 dB
   * - 2: 40 fF MIM on each CE collector, formula value, 2 mA a unit
     - 20.2 pH
     - -6.64 dB
   * - 2a: the same at 1.5 mA a unit
     - 21.2 pH
     - -6.63 dB
   * - 3: both networks chosen by a search (Nelder-Mead, 120 runs of the lm
       bench) for the largest step, with every coil between 5 and 200 pH and
       S21 of the stage with L_m no worse than -3 dB
     - 21.2 pH
     - -3.24 dB (interstage 162/6.3 pH, output 52/17 pH; S21 -2.99 dB with
       L_m against 0.25 dB tied)

The three attempts are recorded in doc/records/lm_attempt_1.txt to
lm_attempt_3.txt. They describe the first cut and are kept as history. On
the redrawn core the row is met and binds again (section 37), and the
limits no longer mark it out of reach.

5. Off current at power-up
==========================

The startup deck read 2.07 mA with en low. The core mirror's input had no
path to gnd but the beta helper's base, so it kept the charge that the supply
step coupled onto it, and the helper fought the ctap clamp. An HV nMOS now
clamps ib with en low, as in the driver mirror, and the figure fell to 37 uA
at tt. The rest was the power-up transient itself: with every node starting
at 0 V the supply current takes about 100 ns to settle, and the figure was
read 40 to 50 ns after power-up. The deck now holds en low for 150 ns and
reads the off state in the last 30 ns before the edge. The off current is
then 2.4 uA at tt, of which 2.3 uA flows in the host source's own 1 Mohm.

6. Gain collapses at the slow corners
=====================================

S21 at 170 GHz is 13.5 dB at tt, 7.0 dB at slow_cold, 1.9 dB at slow_hot and
20.5 dB at fast_cold (signoff run, schematic). The hbt wcs corner lowers fT
and fmax, the cap wcs corner moves the tanks down, and the output stage
carries the 6 dB cost of L_m, so the chain has no margin left. The plan's
budget of 19 dB at tt assumed an output stage gain of 11 dB. The first cut
left it there, and section 22 gives the later attempts and the gain bound.

7. Peak PAE below 5 %
=====================

Peak PAE at tt was 3.91 % with the output stage at 2 mA a unit and the
output match sized for a 100 ohm differential load line. Under drive the
stages draw 25 mW more than at rest, and the driver and bias take about 50 mW
of the 150 mW, so little of the DC power reaches the load. Three attempts were
run on the compress and sp benches at tt (scratch copies, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak PAE
     - Other figures
   * - 1: grid over the output match (lp 22 to 56 pH, ls 18 to 50 pH, c2 4
       to 15 fF) at 2 mA a unit
     - 4.50 %
     - lp 36 pH, ls 30 pH
   * - 2: output stage at 1.2 to 2 mA a unit and driver at 6 to 8 mA a side,
       then the interstage (lp 50 to 80 pH, ls 9 to 15 pH)
     - 5.17 % at 1.5 mA a unit with L_m left at 20.2 pH
     - the formula moved to 21.2 pH with the lower current, which gives
       4.75 %; this design is kept (S21 12.3 dB, OP1dB 8.24 dBm)
   * - 3: at the formula's L_m, the CE collector MIM (40 to 75 fF), a grid
       over both networks and vcb raised by up to 0.25 V
     - 5.00 % with vcb at 1.95 V
     - the CE then sits at 1.04 V and peaks at 1.61 V, against the 0.9 V
       and 1.5 V of the plan's headroom budget, so it was not taken

PAE is tied to L_m. At the same bias, 1 pH less gave 0.4 points more, because
the coil's swing saturates the CE collector (0.35 V at the top of the ramp).

8. Driver unstable at its own terminals
=======================================

The driver bench puts floating ports on the driver's own bases and collectors,
with the CB base paths of the top level in place. The first cut had a least
Rollet K of -0.96 to -0.67 over the corners, with K below 0 from 1 to about 90
GHz and below 1 up to at least 165 GHz (driver bench, schematic). At 170 GHz
its K was 1.07 at tt, near the figure that the base resistor's comment gave,
and -0.34 at fast_cold. The cascode's output is nearly lossless at low
frequencies, and its reverse transfer there has a positive real part that
grows with frequency, so K sits near -1. It is not a bias effect, because the
figure stayed near -0.9 with an ideal CB base ground, without self-heating,
and with the CB base raised by 0.46 V. Neutralizing capacitors across the CE
pair raised the gain but left K below 0. A shunt of kit resistors and
capacitors can only add loss that grows with frequency, so the fix costs gain
at 170 GHz.

Two 600 ohm rppd resistors now load the collectors differentially, with a
MIM on their middle node so that they also load the common mode. With the
base resistors lowered from 5.8 to 3.2 ohm, the least K is 1.23 at fast_cold
(13 GHz) and 2.07 or more at the other corners. The table below gives the
figures before and after (driver, sp and compress benches, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Shunt, 5.8 ohm base resistors
     - Shunt, 3.2 ohm base resistors
   * - Driver K, least over corners
     - -0.96
     - 1.42
     - 1.23
   * - S21, 165 to 175 GHz, tt
     - 12.30 dB
     - 10.66 dB
     - 11.36 dB
   * - S21, 165 to 175 GHz, slow_hot
     - -0.08 dB
     - -1.35 dB
     - -0.64 dB
   * - OP1dB, tt
     - 8.24 dBm
     - not run
     - 7.67 dBm
   * - Peak PAE, tt
     - 4.75 %
     - not run
     - 4.38 %

S21 over the 10 mismatch samples at tt fell to 10.48 dB, below the
specification's 11 dB, where it was 11.42 dB. A sweep of the interstage (lp 50
to 86 pH, ls 7 to 10.5 pH) at tt gained no more than 0.1 dB back. Without the
base resistors the driver's least K is 0.82 at fast_cold near 200 GHz, so
they stay. With 3.2 ohm its least K above 100 GHz is 1.31 at fast_cold.

9. Common-mode K below 1 in both stages
=======================================

The common-mode bench joins each stage's bases and collectors into one port
each, with the CB base and decap paths and the strap in place. Neither stage
holds K above 1 (cm bench, schematic). The driver's least common-mode K is
-0.05 at fast_cold and 0.79 at slow_hot, with K below 1 between 53 and 206
GHz. The record of the decap strap sweep at fast_cold shows the strap as the
cause, because with 0.1 pH the driver's K is 1.26 at fast_cold. These changes
were tried in scratch copies with the 5.8 ohm base resistors, each at tt and
fast_cold at least: 5.7 ohm of rsil in series with each decap, a 600 fF decap
across the two CB bases with and without rsil in series with the grounded
decaps, grounded decaps of 48 to 180 fF, a common-mode load of 2 x 500 ohm and
a MIM on the bases, and more resistance between the shunt's middle node and
its MIM. None brought the common-mode K above 0.88. The smaller decaps pulled
the differential K below 1, and the decap across the bases cost 2 dB of the
driver's differential Gmax.

The output stage's least common-mode K is -0.96 to -0.89 between 4 and 8 GHz
at every corner, with K below 1 up to about 100 GHz, and does not move with
the strap. Its common-mode input or output reflects more than it receives with
50 ohm at the other port at every corner (|S11| or |S22| up to 1.13 at
fast_cold). The kick responses still decay by more than 54 dB within 1 ns in
the whole amplifier, where the balun, the interstage and the output match
terminate both stages. Not fixed yet; the row stays open.

10. Tied output stage unstable above the band
=============================================

With the lm bench swept from 1 to 300 GHz instead of 140 to 200 GHz, the
output stage with its middle nodes tied has K of 0.58 at 217 GHz at
fast_cold (lm bench, schematic). The stage with L_m holds K of 5.3 or more.
The tied copy is the reference of the gain step, not the design, so the row
is recorded and left open.

11. Drawn core refused by the DRC deck
======================================

The first GDS from layout/karvo_core.py failed the kit's KLayout deck in
``signoff run signoff/karvo_core.toml --only drc``. Each failure and its fix
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - via2, via3 and via4 off grid (7,416 markers)
     - via arrays were centred in their boxes without snapping
     - the origin of every array is snapped to the 5 nm grid
   * - TGO.e
     - the thick-oxide boxes of the two clamps, widened over their gate
       contacts, were 0.67 um apart against 0.86 um
     - the ib clamp moved 0.5 um further out
   * - M2.d
     - the vcc track carried a single tap and was 0.12 um2 against 0.144 um2
     - every track runs 0.5 um past its outer taps
   * - M3.c1
     - the gnd riser ended flush with its via at the gnd track
     - the riser runs 0.25 um past the track
   * - V2.a, V2.b, V3.a and V3.b
     - two via arrays filled overlapping boxes (an emitter strip and its
       extension, the MIM return stack and its tap)
     - each box gets one array, and a tap inside a stack starts on Metal3

The first LVS run refused the schematic's estimated wire loads (XW1 to XW10),
which can't be drawn. They were removed, as planned once the core is drawn.

12. CB emitter coupled to its collector
=======================================

The first extraction gave 23.4 fF between ebp and outp and 31.8 fF between
cep and gnd, against the 4 fF wire load that the schematic had estimated on
each middle node. The base and collector buses ran beside the emitter strip
along the whole row, 0.26 um away on Metal2 and Metal3. They now leave each
unit through a stub and run 1 um off the strip, which brought the two figures
to 10.3 and 18.8 fF in the same single-row layout.

13. CB base path too long in one row
====================================

With ten units a side in one row, 67 um long, the base bus alone came to
about 20 pH by the estimate of section 16, and the whole path to the centre
line to about 23 pH. The decap would have had to shrink to about 38 fF to
stay resonant at 170 GHz. Each device is now drawn as two rows of five,
the lower one flipped, around a base bus that they share, with the decap at
the inner end of that bus. The path is 10.3 pH (section 16) and the core's
area fell from 10,721 to 8,210 um2.

14. Extracted units lose their names
====================================

Magic extracts each npn13G2 unit as a device of its own, and signoff keeps a
schematic name only for a transistor that is alone on its nets. XQ1 to XQ4,
ten units each, and the MIMs came back as X0 to X54, so the probes of the
sp, compress, dcpower and startup decks (xcore.xq1.t) and of the lm deck
(xcore.xq3, xcore.xc4) failed. ``make extracted`` now runs ``signoff
extract`` and layout/regroup.py, which gives each array of identical units
its schematic name with m, and each MIM its schematic name. signoff/karvo.toml
takes the core from that netlist (key ``extracted``), which signoff matches
against the schematic and which holds all of Magic's capacitance. Note that
an array is then one instance with m, so its units share one mismatch draw,
as they do in the schematic.

15. Middle-node wiring for the L_m formula
==========================================

The lm bench took the wiring of the middle nodes from the wire loads XW3 and
XW5, which the extracted core no longer holds, and Magic numbers its wiring
capacitors. A first attempt read each middle node as Im(Y)/w at 1 GHz on a
biased copy of the core. It gave 644 fF at the CB emitter of the extracted
core and -107 fF on the schematic, because the emitter admittance is
inductive (base resistance over wT) far below 170 GHz, as in finding R2 of
the design review. The bench now injects an AC current into ebp and cen of
an unbiased copy of the core with every other pin at gnd, where the devices
are pure capacitances, and subtracts as many bare unbiased units and the CE
collector MIM. What is left is the extracted wiring. It was 25.15 fF on ebp
and 24.00 fF on cen (``signoff sim signoff/karvo.toml lm --corner tt``,
extracted core), against sums of 25.11 and 23.95 fF over Magic's wiring
capacitors. The difference is the 0.05 fF across the coil, which the
unbiased copy grounds. The device part is the operating point's junction and
diffusion capacitance, as before.

16. CB decap off resonance with the drawn path
==============================================

The CB decap was sized for an estimated 10 pH back to the centre line, and
the decap strap was estimated at 15 pH. Magic extracts no inductance, so both
are estimated by hand from the drawn core. Each piece is a straight bar of
length l, width w and thickness t (in um), with the partial self-inductance

.. math::

   L = 0.2\,l\left[\ln\frac{2l}{w+t} + 0.5 + 0.2235\,\frac{w+t}{l}\right]\ \mathrm{pH}

The base bus is tapped by five unit positions 6.7 um apart, from 2.45 to
29.25 um from the decap's via stack. Its share is the bus's inductance per
length, 0.638 pH/um, over the energy-equivalent length
2.45 + 6.7 (0.8\ :sup:`2` + 0.6\ :sup:`2` + 0.4\ :sup:`2` + 0.2\ :sup:`2`) = 10.49 um.
Thicknesses are those of the kit's stack (Metal2 to Metal5 0.49 um,
TopMetal1 2.0 um). The pieces of one half are given in the table below.

.. list-table::
   :header-rows: 1

   * - Piece
     - l (um)
     - w (um)
     - t (um)
     - L (pH)
   * - shared base bus, Metal2 (whole bus 29.25 um)
     - 10.49
     - 3.6
     - 0.49
     - 6.70
   * - via stack, Metal2 to TopMetal1
     - 3.94
     - 3.6
     - 1.7
     - 0.94
   * - top-plate strap, TopMetal1, stack to MIM centre
     - 6.2
     - 3.6
     - 2.0
     - 1.86
   * - bottom plate, Metal5, MIM centre to its edge at the centre line
     - 4.35
     - 8.7
     - 0.49
     - 0.80
   * - CB base path to the centre line (karvo_core_join)
     -
     -
     -
     - 10.3
   * - strap, Metal5, plates' join to the upper CE gnd strip
     - 7.33
     - 2.0
     - 0.49
     - 3.44
   * - plates to their join, both halves in parallel
     -
     -
     -
     - 0.40
   * - via stack, Metal5 to the Metal4 gnd strip
     - 1.0
     - 2.0
     - 2.0
     - 0.14
   * - decap strap (karvo_core_strap)
     -
     -
     -
     - 4.0

The vcb feed of each half runs through the same base bus and a Metal2 strap
of 6.75 by 0.5 um (4.2 pH) to the 30 ohm rsil, 10.9 pH in all. It uses the
same 10.3 pH, because the rsil dominates that branch. The strap is not part
of the core, whose cbgndp and cbgndn are pins, so its value assumes the
shortest strap that the level above can draw. karvo_pa.sp and the lm bench
take both values from the parameters karvo_core_join and karvo_core_strap.
The driver's coils keep their estimates (lhalf, lstrap) until it is drawn.

The same formula puts inductance on the middle nodes inside the core, where
no netlist holds it. Each row's collector bus (Metal2 and Metal3, 1.65 um
wide) runs 31.7 um from its farthest unit to the cep pin, and each row's
emitter strip (Metal2 to Metal4, 1.55 um wide) 29.2 um to the ebp pin. With
the two rows in parallel, their mutual inductance and the Metal5 and Metal4
joins between them, this comes to about 7.7 pH on cep and 5.6 pH on ebp.
These 13 pH lie in series with the lumped L_m, so a coil drawn between the
pins would have to be that much shorter than the 16.8 pH that the formula
gives. This is not yet in any bench.

The decap was resized to 7.5 um a side (85.6 fF at cap typ), which is
series-resonant with 10.3 pH at 169.6 GHz. The lm bench on the extracted
core then gave Cm1 = 138.2 fF and Cm2 = 83.7 fF, so L_m was resized from
21.2 to 16.8 pH (lm_error_pct 0.08 % at tt). The table below compares the
schematic of the first cut with the extracted core (``signoff sim
signoff/karvo.toml`` with the sp, lm and compress benches at tt).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic, L_m 21.2 pH
     - Extracted core, L_m 16.8 pH
   * - S21, least from 165 to 175 GHz
     - 12.30 dB
     - 11.71 dB
   * - S21 at 170 GHz
     - 13.50 dB
     - 13.55 dB
   * - Cm1 and Cm2
     - 117.1 and 63.7 fF
     - 138.2 and 83.7 fF
   * - Gain step from L_m
     - -6.63 dB
     - -4.72 dB
   * - Rollet K of the output stage, least
     - 14.9
     - 9.4
   * - OP1dB (compress)
     - 8.24 dBm
     - 7.27 dBm
   * - Peak PAE (compress)
     - 4.75 %
     - 4.03 %

The extracted core keeps S21 at 170 GHz but loses about 1 dB of OP1dB and
0.7 points of PAE. Its middle nodes carry about 25 fF of wiring each, where
the schematic had estimated 4 fF.

17. Passband tilted by the extracted core
=========================================

On the extracted core S21 fell across the band at tt (14.67 dB at 165 GHz,
11.71 dB at 175 GHz), and row s21_mismatch was missed, with 10.47 dB in the
worst of its 10 samples. The extraction puts 21 fF of wiring on each output
and 12.6 fF on each input of the core, where the schematic had estimated
6 fF, so both tuned networks sat low. The output match primary was shortened
from 36 to 31 pH and the interstage secondary from 9 to 7 pH, chosen from
the sp bench at tt over the grid in the first table below.

.. list-table::
   :header-rows: 1

   * - Output match lp, ls
     - Interstage lp, ls
     - Least S21, 165 to 175 GHz
   * - 36, 30 pH
     - 66, 9 pH
     - 11.71 dB
   * - 28, 30 pH
     - 66, 9 pH
     - 12.41 dB
   * - 31, 30 pH
     - 66, 9 pH
     - 12.51 dB
   * - 34, 30 pH
     - 66, 9 pH
     - 12.13 dB
   * - 31, 26 pH
     - 66, 9 pH
     - 12.56 dB
   * - 31, 30 pH
     - 66, 8 pH
     - 12.68 dB
   * - 31, 30 pH
     - 66, 7 pH
     - 12.82 dB
   * - 31, 30 pH
     - 60, 8 pH
     - 12.70 dB
   * - 31, 30 pH
     - 72, 8 pH
     - 11.85 dB

The second table gives the figures at tt before and after the retune
(``signoff sim signoff/karvo.toml`` with the sp, compress and lm benches,
extracted core, mismatch with 10 samples).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
   * - S21, least from 165 to 175 GHz
     - 11.71 dB
     - 12.82 dB
   * - S21 at 170 GHz
     - 13.55 dB
     - 14.07 dB
   * - S21, least over 10 mismatch samples
     - 10.47 dB
     - 11.67 dB
   * - OP1dB
     - 7.27 dBm
     - 7.70 dBm
   * - Peak PAE
     - 4.03 %
     - 4.57 %
   * - Gain step from L_m
     - -4.72 dB
     - -7.82 dB
   * - Rollet K of the output stage, least
     - 9.4
     - 11.3

The gain step moved further from its limit, because the tied copy gained
more than the copy with L_m in the same networks. That row is recorded as
out of reach (section 4). Note that two ``signoff sim`` runs started at once
in the same clone gave the compress deck a wrong rest point (vcb 2.00 V
against 1.90 V at slow_cold), so its corners were run one at a time.

18. vcb lost under returned base current
========================================

The cbdiv bench at tt (signoff sim, schematic) breaks the vcb loop at the
sense pin and adds current into vcb. With the first regulator, 0.6 mA added
(0.5 mA more than the normal CB base current of 0.1 mA) cut the pass device
off, the loop gain fell from 50 dB to -82 dB, and only the 0.3 mA divider
held vcb. Under drive the CB devices' avalanche current exceeds their base
current, so the bases return current into vcb, and the pass device can only
source. The regulator now has a sink inside its loop: a replica of the pass
device at a quarter of its width is subtracted from a quarter of the sense
current, and the excess is mirrored 8:1 onto vcb. At rest the replica wins
and the sink is off, which adds 0.17 mA to the bias current at tt. With 1 mA
added into vcb, vcb rises by 14 mV at tt.

19. Phase margin of the loop with the sink
==========================================

The first sink mirrored an eighth of the sense current 16:1 onto vcb. Its
path from the sense transistor to vcb bypasses the Miller-compensated drive
node, so the loop crossed over near 90 MHz, and the diode node of the sink
mirror, which carries little current where the sink takes over, added a pole
close to that. The phase margin was 29 deg at tt with 0.1 mA returned
(cbdiv bench, schematic). A second attempt low-passed the sense current at
800 kHz, so that the sink followed the drive node alone, with a 32:1 sink.
The margin fell to -47 deg, because the sink's gain from the drive node was
8 times the pass device's, with two mirror poles inside the Miller loop. The
sink mirror is now 8:1 from a quarter of the sense current, with short
channels, which gave at least 48 deg (slow_cold, 0.07 mA returned). The
Miller network then went from 2.4 pF with 780 ohm to 5.4 pF with 390 ohm,
and the least margin over the corners and loads is 73 deg.

20. Off current after power-up
==============================

With the larger Miller cap, the startup deck read 20.4 uA with en low at
slow_cold, against 2.4 uA before (signoff sim, schematic). From rest, the
drive node starts at 0 V, so the pass device charged vcb to about 1 V
against the vcb clamp, and the 2 um pull-up on the drive node took 150 ns to
charge the Miller cap and the pass gate to vcc. The off state was still
settling when the deck read it. The pull-up is now 10 um wide, and the figure
is 2.2 uA. The larger Miller cap also slows the release of the drive node
when en rises, through the 26 kohm load of the error mirror, so the start-up
settling time at slow_cold rose from 135 ns to 278 ns.

21. CE collector above the swing budget under held drive
========================================================

The vcbhold deck holds the 170 GHz drive at the compress deck's top power
for 10 ns. The regulator holds vcb within 16 mV of its rest value at every
corner, but the output CE collector peaks at 1.80 V at fast_cold, 1.64 V at
fast_hot and 1.52 V at tt (signoff sim, schematic), against the 1.5 V of the
swing budget. The CB bases return 0.10 mA from each output array at
fast_hot, 0.13 mA net of the driver's base current, which the 0.3 mA divider
still absorbs, so vcb rises by only 8 mV. The peak comes from the swing that
L_m puts on the CE collector (I_e w L_m), as in the compress deck's own row,
and not from a drift of vcb. Section 40 gives the attempts on it.

22. Slow corners short of gain and compression
==============================================

With the first cut's output stage, S21 at the band's low point was 12.3 dB
at tt but 5.0 dB at slow_cold and -0.08 dB at slow_hot, and OP1dB was 4.3
and 0.9 dBm there (schematic). The gmax bench's bare unit cascode has a Gmax
at 170 GHz of 14.0 dB at tt but 7.6 dB at slow_hot (2 mA a unit, CE at
0.95 V), and Mason's U only 0.3 dB more, so the device alone loses 6.4 dB a
stage. The output stage also carries the cost of L_m at the formula's
value, about 6 dB of Gmax.

Three attempts were run on the schematic and recorded in
doc/records/gain_attempt_1.txt to gain_attempt_3.txt. The share of L_m
moved to a 19 fF CE collector MIM and 8 CB units a side, the CE collector
was raised to 1.02 V, and the networks were centred for slow devices with
the output match set for peak PAE. On the schematic S21 then rose to 12.7 dB
at tt, 6.5 dB at slow_cold and 1.7 dB at slow_hot. The chain's gain bound
(doc/records/gmax_bound.csv, ``make gmax-bound``, extracted core) is the
sum of the driver's Gmax at its own terminals and the output stage's Gmax in
its networks, less the balun's least loss. With L_m it is 8.9 dB at
slow_cold and 3.7 dB at slow_hot, and with the middle nodes tied it is still
9.5 dB at slow_hot, so rows s21 and op1db can't be met at the slow corners
with two stages and L_m at the formula's value. They stay open with their
best figures.

23. Tied output stage unstable in the band on the extracted core
================================================================

On the extracted core the tied copy of the lm bench had Rollet K of 0.40 at
tt, in the band, and -1.34 at fast_cold (signoff run, extracted core). The
drawn core couples each CB emitter to its own collector by 8.4 fF. In the
tied copy that capacitance bypasses the CB device from the output to the CE
collector, whose base-collector capacitance closes the loop to the input. A
scratch run with those two capacitors removed from the extraction gave K of
3.6 at tt and 0.2 at fast_cold, where the schematic already had -0.07. The
copy with L_m, which is the design, holds K of 5.4 or more at every corner,
because the coil isolates the CE collector from that path. The tied copy is
the reference of the gain step only, so row output_stage_k_tied stays open.

24. Peak PAE lost on the extracted core
=======================================

Peak PAE at tt was 5.32 % on the schematic (section 22) but 4.56 % on the
extracted core, because the drawn core's wiring loads the output and the
driver's collector shunt burns part of the driver's power. Three attempts
were run on the extracted core with the compress bench at tt and recorded
in doc/records/pae_attempt_1.txt to pae_attempt_3.txt: the output match
(26 points, best 4.88 %), the CE collector voltage and the interstage (a
higher CE collector lowered PAE), and the driver's shunt with a neutralizing
pair. An 800 ohm shunt with a 3 fF pair reached 5.02 %, but at the crossing
of hbt bcs with res and cap wcs the pair overcompensated the faster device
and the driver's K fell to 0.48 (crossing record). Stability comes first,
so the driver takes a 600 ohm shunt with a 2 fF pair. Its least K is 1.54
at fast_cold and 1.07 at that crossing, S21 at tt gains 0.3 dB over the
shunt alone, and peak PAE is 4.91 %. Row pae_peak stays open with that
figure.

Without the pair, the base resistors held the driver's K above 1 by 0.2 at
fast_cold. With it, the driver shorted of its base resistors still has K of
1.02, so row driver_k now asks for 1.2. The margin covers the driver's
layout, which is not drawn, and the planted base-resistor fault fails it.

25. Driver at the corner crossings
==================================

The crossing runs (``make crossings``, doc/records/crossings.txt) ran the
bias, cbdiv, driver, lm, sp, dcpower, startup and compress benches at four
crossings: ff and bcs at 85 C with 2.375 V, ss and wcs at 0 C with
2.625 V, and hbt wcs or bcs against res and cap of the other kind. The
first run, with an 800 ohm driver shunt and a 3 fF neutralizing pair, left
the driver at K of 0.48 with hbt bcs and res and cap wcs, because the MIMs
of the pair grow with the capacitor corner while the device's own
base-collector capacitance shrinks with the HBT corner. The driver now takes
a 600 ohm shunt with a 2 fF pair (section 24), and its K there is 1.07. At
the same crossing its current is 10.5 mA a side, 25 % above tt, because the
driver mirror's reference unit reaches the RF units' base voltage through a
56 ohm rsil emitter resistor, so a high resistor corner raises the base
voltage by about 6 mV. Every other block held its rows at the crossings,
apart from the rows that the slow corners already miss (S21, OP1dB, the CE
swing and the tied copy's K).

The reference unit now runs at the RF units' own density (2 mA, ibd 2 mA
from 40 units of the pMOS mirror) with its emitter straight to gnd, as the
core mirror does, and a 0.35 kohm rppd in its collector holds it near the
RF units' VCE of 1 V so that it self-heats as they do. The resistor corner
then moves the driver current only through that VCE. Over the five corners
and the four crossings the driver runs at 7.75 to 8.36 mA a side (bias and
driver benches, schematic), within rows driver_current and driver_idrv, for
1 mA more supply current (2.5 mW). At the hbt-fast crossing the driver's K
rose only from 1.07 to 1.13, below the 1.2 of row driver_k, because the
neutralizing pair still overcompensates the fast device there (section 24).
Its base resistors went from 3.2 to about 4.4 ohm, which gives K of
1.32 there and 1.74 at fast_cold, and costs 0.44 dB of S21 at tt. A 3.8 ohm
resistor gave 1.22, too close to row driver_k.

26. Compression figures lowered by numerical damping
====================================================

The compress deck integrated with gear at 32 steps a period. On the
extracted core at tt its small-signal gain at 170 GHz read 12.75 dB, while the
.sp analysis of the same amplifier gives 13.57 dB. A run at a quarter of the
step read 13.54 dB, and a run with trapezoidal integration at the same step
read 13.49 dB, so the loss was the integration method's numerical damping of
the tuned networks, not the circuit. The kick deck already used trapezoidal
integration for the same reason. The compress and vcbhold decks and the
model's block transients now use it too.

The change moves the transient figures in both directions. At tt the gain
rises to 13.31 dB, Psat stays at 10.20 dBm and peak PAE moves from 4.91 to
4.96 %, but OP1dB falls from 8.03 to 7.22 dBm, because the same saturated
power is now reached from a higher small-signal gain. At the slow corners
OP1dB falls by about 1.1 dB (3.31 dBm at slow_cold and 0.23 dBm at slow_hot).
These figures come from `signoff sim signoff/karvo.toml compress` at the five
corners on the extracted core.

Under trapezoidal integration the output match was searched again around
its values at tt (doc/records/pae_trap_grid.txt). Each of the six neighbours
gave less peak PAE than the design's 4.96 %, so the match stays.

27. Model stages characterised into the wrong impedance
=======================================================

The first model bench loaded the driver stage's transient with the output
stage's z11 at 170 GHz and drove the output stage from the driver stage's
z22. Those are open-circuit parameters, which leave the far port open rather
than in its 100 ohm load or 50 ohm source. The driver stage then saw 33.3 ohm
in parallel with 22.7 fF instead of 27.5 ohm with 22.3 fF at tt, and its
transient gain read 0.8 dB above the cascade of the S-parameters. The
fixtures are now taken from the reflection at each port with the far port in
its reference (s11 of the output stage in its load, s22 of the driver stage
from its source). With them the model agrees with the transistors on OP1dB
within 0.6 dB at every corner (model bench, extracted output stage).

28. Planted fault's layout build lost to a shared temporary file
================================================================

In one CI run the build of the planted fault mirror_ratio failed: KLayout
stopped in the kit's PCell library with "No such file or directory:
'/tmp/SVaricap_code_pre.py'", and the core was not drawn. Both mirror faults
rebuild the core in their own copies of the tree at the same time, and the
library writes each preprocessed PCell module to a fixed name in the
temporary folder and deletes it after loading, so one copy deleted the other's
file. The library takes the folder from Python's tempfile, so the layout and
extraction steps of the Makefile now set TMPDIR to build/layout/tmp in their
own tree. Six pairs of concurrent `make layout` runs in two clones drew
cleanly with it; the race did not recur in six pairs without it either, so
it is intermittent.

29. Drawn core over the current-density limits and without substrate ties
=========================================================================

Measured against the SG13G2 Process Specification (Rev. 1.2, section 2.15, 11
years at 105 C), every DC path of the first drawn core was over its limit. A
unit's collector left its bar through three Via1 (1.2 mA) while a CB unit
carried 1.9 mA at rest and about 2.8 mA under drive, the collector row joins
ran on 1.8 um of Metal5 and each RF pin was a Metal3 point. None of the 36
HBT substrate rings was contacted, and the outer CB unit was 33 um from a
tie against the 20 um of the latch-up guideline LU.b. LVS and extraction tie
the substrate to gnd, so neither saw it. The kit cell's 0.24 um Metal1
collector bar takes at most five Via1 (2.0 mA), so no routing could carry a
CB unit at 1.9 mA.

The output stage now has 12 CE and 12 CB units a side. The mirror's
reference runs at ibo = 1.2 mA (24 units of the pMOS mirror), so a side
carries 14.7 mA at rest at tt (1.23 mA a unit) and 23.6 mA averaged over the
top of the compress ramp (1.97 mA a unit, against the 2.0 mA of the five
Via1 that the kit cell's collector bar takes). With ibo at 1.25 mA the top
of the ramp drew 24.1 mA, 2.01 mA a unit. Each device is two rows of six running away from the pins,
with its taps at mid-row. Each unit's collector leaves its bar through ten
Via1 onto a Metal1 plate, the buses, joins and pins are on TopMetal1 and
TopMetal2 with via arrays, and every unit's substrate ring is contacted and
strapped to gnd. The mirror reference's rppd is 2.2 um wide (2.4 squares as
before), because 1.2 mA per um of width is its own limit and its terminal
Metal1 had to carry 2 mA.

``make core-current-density`` runs the compress bench at the five corners
and measures every DC path of the GDS with karvo/current_density.py. Each
net is solved as a resistor network at the typical sheet and via resistances
of section 2.13, with each unit's terminal current as a source and the net's
pins as the sink, so that a stitched bus or a ground plane carries its real
share rather than the whole current. The record
(doc/records/core_current_density.txt) gives each path's layer, least width
or cuts, current at rest and under drive, limit and margin, and each HBT's
distance to its nearest contacted tie. On the first drawing it found 54 of
83 paths over and 19 of 38 HBTs farther than 20 um from a tie. On the drawing
in the tree, with the currents of the compress bench at tt, every path is
within its limit (least margin 0.09 mA, on a 1.6 um Metal3 column of ebp)
and every HBT is within 17.5 um of a tie.

The record was first made at tt. It is now made at the five corners, each
with its own least margin, from the compress and vcbhold benches at the
rated input, and the fast corners are over (section 39).

30. Wiring capacitance hidden by the no-fill layers
===================================================

The kit's per-metal no-fill datatypes over the cascode made Magic drop the
metal beneath them from its capacitance extraction, which gave 105 fF of
wiring where the drawing holds 361 fF. The S21 of a first re-centring on that
extraction was 1.5 dB above what the same networks give on the full one.
The cascode is now covered by the kit's NoMetFiller layer (160/0), which the
kit's filler honours and Magic ignores. The Activ and GatPoly no-fill layers
cover the cascode but leave out the device outlines, because Magic otherwise
loses the HBTs and rsil resistors.

31. Antenna diode stalls every enable transient
===============================================

The clamps' enable gates first carried a dantenna (n+ in the substrate). Its
ngspice model has a 0.7 us transit time and a 200 kohm series resistance,
and the bias and startup decks stopped with 'timestep too small' at the
diode's internal node as soon as en switched. The gates now carry a
dpantenna (p+ in an n-well) whose well is tied to vcc, so it is reverse
biased whether en is high or low, and its model's transit time is 1 ps.

32. CB base decap behind a long path
====================================

The first redraw placed both CB decaps north of the rows beside the centre
line, which left about 21 pH between the CB units' bases and their decap. The
85.6 fF decap then resonated near 119 GHz and the base was inductive at 170
GHz, while the simulations, which see only the capacitor, showed nothing. A
second drawing split the decap into 12 pieces of 20.8 fF along each side's
base buses, which brought the base path under 3 pH, but joined the bottom
plates of the two sides on Metal5 straps to a cbgnd pin. The plates are
about 55 um apart, so each base then had about 11 pH of strap to the
centre line in differential mode.

Each decap piece now returns to the core's TopMetal2 ground plane through a
TopVia1 row and a stitched gnd strap beside it, so the cbgnd pin and the
strap coil of the level above are gone. By the estimates of section 33 the
base reaches its decap through 0.12 pH (twelve 1.43 pH paths in parallel)
and the bottom plate reaches the plane through 1.8 pH. The decap is 249 fF a
side, 3.8 ohm at 170 GHz, and with 1.9 pH it is series-resonant near 230 GHz,
so the base is a nearly capacitive short of about 1.7 ohm across the band.
The benches see the capacitor alone. With four pieces a side (83 fF) in
place of twelve, the same networks give 1.7 dB less S21 across the band at
tt (sp bench, extracted core), because 11 ohm of capacitive reactance at the
CB base is far from an RF ground.

33. Core buses in no netlist
============================

Magic extracts no inductance, so the core's own buses are estimated by hand
with the partial self-inductance of section 16. Energy-equivalent lengths
are used where a bus is tapped by many units. The estimates for the drawing
in the tree are given in the table below. None is in a netlist except the
vcb lines of the level above, which karvo_pa.sp carries as karvo_core_join
(42 pH, a 55 um line of 2 um from each vcb pin to the centre line, in series
with the 30 ohm rsil feeds).

.. list-table::
   :header-rows: 1

   * - Path, one side
     - First drawn core
     - Redrawn core
   * - CE base bus, fed at mid-row, with the inp pin stack
     - not estimated
     - 5.9 pH
   * - Middle node, cep side
     - 7.7 pH
     - 2.8 pH
   * - Middle node, ebp side
     - 5.6 pH
     - 3.9 pH
   * - CB collector bus
     - not estimated
     - 3.7 pH
   * - CE emitter to the ground plane, 12 unit stacks in parallel
     - 10 pH along the strip
     - 0.34 pH
   * - Common-mode ground, plane to the gnd pin
     - one Metal3 pin
     - 6.9 pH
   * - CB base to its decap
     - 10.3 pH
     - 0.12 pH
   * - Decap bottom plate to the ground plane
     - 4 pH strap
     - 1.8 pH

The middle-node buses take 6.7 pH of the 15.6 pH that the formula gives on
the redrawn core, where they took 13 pH of 16.8 pH on the first one. Every
tap (inp, cep, ebp and outp) sits at mid-row, and each CE emitter is
stitched to the ground plane at its unit, so the one-dimensional strip drop
that spread the first core's CE currents from 1.29 to 1.86 mA is gone. The
spacing of inp to inn (25.7 um) and of outp to outn (76.4 um) no longer grows
with the unit count.

34. Compression figures not converged in the step
=================================================

The compress deck and the model's stage transients took 0.18 ps, 33 steps a
period at 170 GHz. ``make step-study`` runs the compress deck at tt at the
deck's step, at twice it and at half of it, and records OP1dB, Psat, peak PAE
and the small-signal gain (doc/records/step_study.txt). On the redrawn core
halving 0.18 ps raised OP1dB by 0.085 dB, within 0.1 dB but with little
margin, while halving 0.09 ps moves OP1dB by 0.032 dB, Psat by 0.012 dB and
peak PAE by 0.015 point. The compress deck and the model's driver and output
stage transients now take 0.09 ps. A compress run at tt takes about 90 s
against 66 s at 0.18 ps. The vcbhold deck, which holds the drive for 10 ns
and reads vcb and the CE swing rather than compression, stays at 0.18 ps.

35. CB emitter still coupled to its collector
=============================================

The first drawn core coupled each CB emitter (ebp) to its collector (outp)
by 8.44 fF and the CE collector (cep) to outp by 1.09 fF, which made the
copy with tied middle nodes unstable at the fast corners (K -1.34 at
fast_cold). The aim for the redraw was below 3 fF and below 0.5 fF. The
attempts are given in the table below, each from ``make extracted`` and the
sum of the extracted capacitors between the two nets.

.. list-table::
   :header-rows: 1

   * - Drawing
     - ebp to outp
     - Kept
   * - First drawn core
     - 8.44 fF
     -
   * - Attempt 1: collector buses on TopMetal1 2.8 um outside the emitter
       strips, collector landings no wider than their vias, a grounded
       shield between the CE and CB collector buses
     - 5.57 fF
     - yes
   * - The same after the CB emitter strips were widened to Metal3 to Metal5
       for their current under drive
     - 6.45 fF
     - yes
   * - Attempt 2: the ebp column on TopMetal1 only at its pad
     - 6.25 fF
     - no, its Metal3 and Metal4 went over the current-density limit
   * - Attempt 3: a wider grounded Metal5 plate under the outp crossing
     - 6.29 fF
     - no, 0.16 fF gained for more Metal5 over the strips
   * - Decaps returned to the ground plane
     - 6.49 fF
     - yes
   * - Drawing in the tree (ebp pad at its column's far end, cep bar over
       both buses, 42 fF CE MIM, outer straps cut for the output
       transformer)
     - 6.58 fF
     -

Extracted alone, one kit npn13G2 cell holds 0.14 fF between its emitter and
collector, and the collector's exit from the cell about 0.1 fF more, so 12
units a side carry about 2.9 fF before any bus is drawn. The rest sits
between the CB emitter strips, which the current under drive makes 1.6 um
wide on Metal3 to Metal5, and the collector plates beside them. The aim of
3 fF is not met after three attempts. cep to outp is below the extraction's
resolution (0 fF on the drawing in the tree, whose cep to ebp is 0.94 fF), where the aim was 0.5 fF. With the shield and the
collector buses moved, the tied copy of the output stage is stable at every
corner (row output_stage_k_tied, least K from the lm bench in the sign-off
run), so the coupling that remains no longer turns the CB device around.

36. Networks detuned by the redrawn core
========================================

The redrawn core carries more capacitance on its middle nodes and CB base
than the first one: the extracted wiring is 62.9 fF on ebp and 38.5 fF on
cep (25 and 24 fF before), Cm1 and Cm2 at tt are 183.0 and 81.1 fF (125.2
and 63.1 fF), and the CE input has 12 units where it had 10. With the first
networks and L_m at the old 20.9 pH, S21 fell from 12.3 dB at 160 GHz to
8.7 dB at 175 GHz at tt. L_m was resized to 15.5 pH, 0.65 % below the
formula's 15.6 pH (row lm_sizing), and the balun, interstage and output match were searched
one value at a time, with the step halved when no move helped, for the
least S21 from 165 to 175 GHz at tt with S11 held below -12 dB (sp bench at
tt, extracted core). The values are given in the table below.

.. list-table::
   :header-rows: 1

   * - Network
     - First drawn core
     - Redrawn core
   * - Balun, primary and secondary
     - 14.9 and 29.2 pH
     - 14.9 and 25.7 pH
   * - Interstage, primary and secondary
     - 64.1 and 8.1 pH
     - 59.79 and 4.877 pH
   * - Output match, primary, secondary and MIM
     - 36 pH, 35.5 pH and 6.7 fF
     - 27.04 pH, 24.19 pH and 4.566 fF
   * - L_m
     - 20.9 pH
     - 15.5 pH

The figures before and after are given in the next table. Both columns come
from ``signoff run signoff/karvo.toml`` on the extracted core, in the CI run
of the first drawn core and in the CI run recorded in doc/records/ci_run.txt. A figure is the worst over
the five corners unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - First drawn core
     - Redrawn core
   * - S21, least from 165 to 175 GHz, tt
     - 12.57 dB
     - 13.64 dB
   * - S21 at slow_cold and slow_hot
     - 5.89 and 0.98 dB
     - 7.29 and 2.42 dB
   * - S21 over 10 mismatch samples, tt
     - 11.77 dB
     - 12.44 dB
   * - S11, greatest
     - -14.7 dB
     - -13.9 dB (fast_hot)
   * - Rollet K, least
     - 67 (fast_cold)
     - 63 (fast_cold)
   * - \|delta\|, greatest
     - 0.988
     - 0.990
   * - OP1dB at tt, slow_cold and slow_hot
     - 7.22, 3.31 and 0.23 dBm
     - 8.10, 4.34 and 1.54 dBm
   * - Psat and peak PAE at tt
     - 10.20 dBm and 4.96 %
     - 11.30 dBm and 6.41 %
   * - Gain step from L_m, tt
     - -7.77 dB
     - 2.42 dB
   * - K of the tied output stage, least
     - -1.34 (fast_cold)
     - 7.62 (fast_cold)
   * - CE collector, least and greatest over the ramp
     - 0.31 and 1.82 V
     - 0.49 and 1.60 V
   * - DC power at tt, and greatest over 10 mismatch samples
     - 129.6 and 148.9 mW
     - 125.0 and 135.4 mW
   * - Start-up settling, greatest
     - 291 ns
     - 289 ns
   * - vcb loop phase margin, least
     - 74.0 deg
     - 72.6 deg

Every locked row that the first drawn core met is still met, and peak PAE,
Psat (stretch), the middle-node gain step, the least CE collector voltage
and the tied stage's K are now met as well. The chain's gain bound was made
again on the redrawn core (``make gmax-bound``): 9.53 dB at slow_cold and
4.53 dB at slow_hot, below 11 dB at both, so no slow corner reopened rows
s21 and op1db for new attempts. With the driver mirror and base resistors
of section 25 it is 9.18 and 4.09 dB.

37. Middle-node step met on the redrawn core
============================================

On the first drawn core the stage with its middle nodes tied lost little to
Cm1, because the CB emitter is a low impedance, and L_m at the formula's
value cost gain (design notes 4, three attempts recorded). The redrawn core
carries 183 fF on the CB emitter side and 81 fF on the CE collector side at
tt. Tied, that capacitance shunts the CE's current and the tied stage falls
to -2.9 dB in the lm bench's networks, while the stage with 15.5 pH gives
-0.5 dB, so the step is 2.42 dB at tt against the specification's 1.5 dB
(lm bench, extracted core, CI run). The row lm_gain_step is therefore
met and no longer listed in signoff/pending, so its out_of_reach can be
taken out of the lock. The step falls at the fast corners (0.77 dB at
fast_cold), where the specification does not hold it.

38. Model bench refused on a recovered operating point
======================================================

On the redrawn core the model bench failed at slow_hot and then at fast_hot,
although every deck had finished. ngspice had logged 'singular matrix' at an
internal node of the driver's rppd shunt (XR12), once in the first Newton
step of the operating point at slow_hot and once in the true gmin stepping
of the .sp operating point at fast_hot, and had then converged. The model
bench fails any log that holds such a line, so that a run on a bad operating
point can't pass. Every simulation now starts its operating point from gmin
stepping (option noopiter), and the model's .sp decks reset the circuit
between their bias transient and the .sp analysis, so that the .sp operating
point starts as the transient's did. The .sp operating point found after
the failed stepping had given the driver stage 0.12 dB less S21 at 170 GHz
than the reset one. A 1 Tohm shunt on every node (option rshunt) also
removed the line, but made the .sp operating point of the output stage fail
outright at fast_cold, so it is not used.

39. Current under drive over the kit cell's collector bar at the fast corners
=============================================================================

The absolute maximum continuous input is 8 dBm available at rfin, the top
of the compress ramp, where tt reaches its saturated output. At that input
a side of the output stage draws 23.6 mA at tt on the ramp and 24.0 mA with
the drive held for 10 ns (1.97 and 2.00 mA a unit), but 30.8 and 31.3 mA
at fast_cold and 29.4 and 29.9 mA at fast_hot (2.6 mA a unit). That is over
the 2.0 mA that the kit cell's collector bar takes through its five Via1,
and the current-density record at five corners lists the unit collector
exits, the CB emitter strips and the CB emitter's join at mid-row over
their limits at both fast corners (doc/records/core_current_density.txt).

The fast corners have about 6 dB more gain, so the same input drives the
output stage far deeper into saturation. Once it saturates, the stage's
current is set by the stage itself. Its base-emitter junctions clamp the
drive, and at fast_cold the collector-base multiplication of the CE, whose
collector swings to 1.6 V, cancels its base current (from 52 uA to under
5 uA a side across the ramp). Three attempts were recorded
(doc/records/drive_attempt_1.txt to drive_attempt_3.txt). A base feed of
1 or 3 kohm instead of 4.4 ohm, with the reference's ballast scaled to
keep the rest current, still left 2.20 and 2.07 mA a unit at fast_cold,
cost tt 1.6 to 1.8 dB of OP1dB and 0.7 to 0.9 point of peak PAE, and puts
the CE's base behind tens of kohm a unit while its collector is above
BVCEO. A quarter less rest current or driver current left 2.40 and
2.58 mA a unit. Sixteen units a side drew more under drive (36.1 mA a
side, 2.26 mA a unit at fast_cold) and pulled the band down by 3.6 dB.
The core stays at 12 units a side with its 4.4 ohm feed, and the current at
the fast corners stays listed in signoff/pending.

The record now also takes the drive held at the rated input for 10 ns
(vcbhold bench), which draws 1.5 % more than the ramp. At tt that takes the
CB emitter's 8 um Metal4 join at mid-row to 16.006 mA against its 16.0 mA,
so tt itself is at its limit under a continuous rated input, while every
other path at tt keeps 0.09 mA or more. Widening the join on Metal3 and
Metal4 to 8.7 um passed DRC and LVS but drew more of the current into it
(18.06 mA against 17.4 mA at tt), so the join stays as drawn and the case
is listed with the fast corners.

40. CE collector above the swing budget at fast_cold
====================================================

The CE collector rests at 1.10 V at fast_cold and swings by about
I_e w L_m on top of that, so it peaks at 1.60 V on the ramp and 1.61 V with
the drive held (rows ce_vce_greatest and vcbhold_vce_ce, 1.5 V). Its
trough at fast_hot is 0.49 V against the 0.4 V of row ce_vce_least. Three
attempts were recorded (doc/records/swing_attempt_1.txt to
swing_attempt_3.txt). A 40 fF CE MIM with the formula's 13.4 pH met the
swing but took about 1 point of peak PAE at tt. A lower vcb lowers the
peak one for one and the trough by half as much, and 93 mV less left
1.51 V. A 25 fF MIM with 93 mV less vcb met both rows, 1.47 V on the ramp
and 1.49 V held at fast_cold with the trough at 0.46 V at fast_hot. Each of
these also raises tt's current under drive, and with the 25 fF MIM the held
drive at tt took the CB emitter's join at mid-row and its strips over their
limits (16.45 mA on 8 um of Metal4, 3.30 mA on 1.6 um of Metal3), which the
drawing holds only just (section 39) and could not be widened without
spacing errors. Both rows carry the three records as out of reach in
signoff/karvo.toml and stay listed with their best figures. A drawing of the
CB rows and their join for more current would let the 25 fF MIM and the
lower vcb in.

41. Peak PAE read from a ramp faster than the junctions
=======================================================

Row pae_peak reads PAE from the 4 ns compress ramp, while the junctions
warm with a time constant near 13 ns under drive, and the ramp takes the
supply power ahead of the bond wire. ``make held`` (karvo/held.py) holds
the drive at tt at the ramp's peak-PAE level (1.06 dBm available) and 1 dB
either side for 65 ns each, three runs side by side, and judges a level
settled when every junction moves by less than 0.01 K/ns over its last
5 ns (doc/records/held_pae.txt, extracted core). Settled, PAE at the
chip's vcc is 6.35, 6.37 and 6.27 % at the three levels and 0.04 point
lower at the supply source, against 6.25 % on the ramp, with the output
CE and CB arrays 21.5 and 25.8 K above ambient.

A 65 ns run takes about 20 minutes, so CI's bench held runs the peak level
for 12 ns from junction temperatures preset to those settled values (.ic
on each device's thermal node, released when the transient starts), about
3 minutes at tt. Row pae_held holds its PAE at the chip's vcc to 5 %
(6.39 % in the make held check), and row held_tj_drift bounds the drift of
the output CE and CB junctions over its last 4 ns to 0.05 K/ns. The settled
preset drifts by 0.013 K/ns at most, and a preset 3 K off every device gave
-0.110 and +0.125 K/ns on a scratch copy while PAE moved by 0.02 point, so
the drift row is what catches a preset that the bias has left behind.
``make held`` rewrites the preset only after the deck run from it meets
both rows.


42. Drawn L_m join short of the formula
=======================================

The first drawn join ran from the ebp pad to the cep bar in the 2 um
between them, and its EM fit gave 8.29 pH at 170 GHz with Q 6.9 against the
formula's 15.5 pH (doc/records/em_lm_coil.txt, first run). The core's own
middle-node buses gave 7.3 pH of it, close to the 6.7 pH hand estimate of
section 33, so the join added only about 1 pH. The cause is the ground
plane's opening: the CE units' stitches bound it at 14.35 and 28.15 um
beside the cep bar, and the ebp pad sat 2 um from the bar, so no legal
TopMetal2 route could be longer. Most of the loss was TopVia2 (1.1 ohm a
cut, two a bus under the cep bar and four under the ebp pad).

The ebp pad was moved to the far end of its TopMetal1 column and the join
now loops once round it (layout/karvo_lm_coil.py, every leg on a spacing
rule). The cep bar covers both CE collector buses down to the pad's row
with four TopVia2 a bus, and the ebp pad holds eight. The fit then gives
12.09 pH with Q 8.5 (rdc 0.62 ohm), which is as long as the opening allows.
The formula is brought to the drawing by the CE MIM instead, which is 42 fF
on each CE collector in place of 19 fF and puts the formula 9.7 % above the
drawn value (row lm_sizing, at most 10 %). On the drawing before the eight
TopVia2 (12.16 pH, Q 7.9), scratch runs at tt with the output MIM
re-centred gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - CE MIM
     - Output MIM
     - L_m against the formula
     - S21 at tt
     - S21, worst mismatch sample
     - Peak PAE at tt
   * - 52 fF
     - 34 fF
     - 3.9 %
     - 12.02 dB
     - 9.99 dB
     - 4.23 %
   * - 46 fF
     - 42 fF
     - 6.9 %
     - 12.07 dB
     - 10.69 dB
     - 4.71 %
   * - 42 fF
     - 42 fF
     - 9.4 %
     - 12.27 dB
     - 10.93 dB
     - 4.99 %
   * - 38 fF
     - 42 fF
     - 11.9 %
     - 12.48 dB
     - 11.17 dB
     - 5.29 %

A larger MIM matches the formula more closely but carries more circulating
current through the join's loss, and every fF costs PAE and gain at tt. 42 fF
is the largest step below the bound, and with the eight TopVia2 it meets
rows s21_mismatch and pae_peak by little. A longer join needs a larger
opening between the CE stitches, which is a redraw of the core.

The thermal bench restates the core's netlist with one unit of each array
split off, and its copy kept the 19 fF CE MIM after the core went to 42 fF.
Its rows settle at DC, so ``signoff sim signoff/karvo.toml thermal --corner
tt`` gave the same figures to the last printed digit before and after the
copy was mended (2026-12-21, schematic core). tests/test_bench_copies.py
now holds every device that the bench shares by name with the core to the
core's model and sizes, and every L_m instance in benches/ and cells/ to the
join's fitted loss.

43. One output transformer across 76 um
=======================================

The CB collector buses of the two halves are 76 um apart, so a primary
loop from outp to outn round the core would hold about 100 pH, against the
27 pH differential that the output stage's load line needs. With 60 pH or
more in the lumped match, S21 at tt fell below 7 dB whatever the secondary
and its capacitor. The output transformer is therefore drawn as two mirrored
halves (layout/karvo_out_xfmr.py). Each half takes a 7 um TopMetal1 primary
from its outp bus west through a gap cut in the core's outer gnd straps to
its own vcc tap, under a 2 um TopMetal2 secondary that is tied to the
ground plane at its inner end. The halves are more than 110 um apart and
do not couple, so khp, khs and kx are zero in the model, and the two
primary taps meet at pct in the netlist. The secondary's tuning is one MIM
from each output to the plane.

The fit gives 27.5 and 29.7 pH differential at 170 GHz, with Q 17.6 and
13.7 (doc/records/em_out_xfmr.txt). The coupling is only -0.37 (negative
because the secondary's current runs against the primary's), since about a
third of the primary is the core's own bus, which nothing couples to. Once
the output MIM is re-centred, a coupling of 0.37 costs little: with the
assumed model, k 0.5 against 0.7 lost 0.4 dB of S21.

44. Which model holds each bus
==============================

Magic extracts capacitance and no inductance, so each bus of the core must
get its inductance from exactly one model. The table below names it for
every bus of the drawn core. A bus held by an EM structure is in that
structure's fit, with its shunt capacitance removed, because the extraction
holds it. A hand estimate (section 33) is in no netlist.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Bus, one side
     - Model that holds its inductance
     - Value
   * - CE collector buses to the cep bar
     - L_m structure (em_lm_coil)
     - in the 12.2 pH of L_m
   * - CB emitter strips and the ebp column
     - L_m structure (em_lm_coil)
     - in the 12.2 pH of L_m
   * - CB collector bus (outp)
     - output transformer (em_out_xfmr)
     - in the 12.9 pH primary half
   * - CE base bus with the inp stack
     - none yet; the interstage structure will reach it
     - 5.9 pH estimate
   * - CB base to its decap
     - none (inside the core's gnd net)
     - 0.12 pH estimate
   * - Decap bottom plate to the ground plane
     - none (inside the core's gnd net)
     - 1.8 pH estimate
   * - CE emitter to the ground plane
     - none (inside the core's gnd net)
     - 0.34 pH estimate
   * - Common-mode ground, plane to the gnd pin
     - none
     - 6.9 pH estimate
   * - vcb lines from the core's pins to the centre line
     - karvo_core_join in karvo_pa.sp (lumped, Q 12)
     - 42 pH estimate

No bus is held twice. The vcb lines lie outside the core and are the only
estimate that a netlist carries.

45. EM flow and its checks
==========================

``make em`` runs each structure in EMerge, a finite-element solver from
PyPI, in a venv of its own under build/ (em/requirements.txt pins it), on
two threads and under a lock that keeps one large solve on the machine at a
time. The kit's stack is written once in em/stack.py from the SG13G2 process
specification (section 2.16, thicknesses and oxide), with 20 ohm cm epi over
50 ohm cm bulk. Metals are surface-impedance walls, which is poor below
about 10 GHz, so each structure's DC resistance comes from the sheet and
cut resistances of its drawn nets (em/resistance.py) and is fixed in the
fit. The nets of the core that a structure reaches are taken from the
core's GDS by connectivity, so what is simulated is what is drawn; dense via
arrays become solid blocks that carry their cuts' resistance, and the
devices' ground under an array is a PEC plane at the top of Metal1. Every
sweep has the same 20 points from 10 to 300 GHz, dense from 140 to
200 GHz.

The first L_m structure was solved on a 3 um mesh, which read L 9.6 % low
at 170 GHz against 1.5 um, so the sweeps mesh the structure's own metal at
1 um and gnd at 2 to 3 um. Against 0.7 and 1.5 um that mesh moves L by 1.4,
1.9 and 2.6 % and Q by at most 1.8 % at 60, 170 and 280 GHz
(doc/records/em_mesh_check.txt, first L_m drawing), so it passes its 2 %
bound in the band and misses it at 280 GHz only.

karvo/em_fit.py reduces the ports of each terminal to one, with its
current shared equally, takes the series part and fits the lumped model with
scipy. The fit must stay within 5 % of the EM impedance from 140 to 200 GHz
and 15 % from 10 to 300 GHz, and the fitted model must be passive from 1 to
300 GHz, or the target fails and the record says why. tests/test_em_fit.py
recovers known lumped values from synthetic Touchstones and fails garbled
or truncated ones. tests/test_em_values.py ties every fitted value in
passives/ and karvo_pa.sp to its record.

The records were checked against the drawing in the tree by one run of each
structure at 170 GHz alone (em/lm_coil.py and em/out_xfmr.py with
``--frequencies 170``, same mesh, 2 threads, 2026-12-21, not recorded in
doc/records/). The L_m structure meshed to 65051 tetrahedra and gave
12.09 pH and Q 8.5, the record's figures, with a DC resistance of 0.6153
against the record's 0.6151 ohm. The output transformer meshed to the
record's 37084 tetrahedra and gave lp 27.54 pH, ls 29.68 pH, k -0.365, Qp
17.6 and Qs 13.7, again the record's figures; its fitted values lie within
1.3 % of that EM impedance at 170 GHz. The full sweeps were not run again.

46. Figures before and after the fitted passives
================================================

Every bench ran at every corner on the fitted L_m and output transformer
(``signoff run signoff/karvo.toml`` at commit 6b11db7, extracted core, cm
and kick included), against the same run on the tree before them with the
outer straps already cut (the lumped L_m of 15.5 pH at Q 12 and the lumped
output match). The table below gives each figure as before / after. Every
locked row that was met is still met, K stays above 1 and |delta| below 1
at every corner, and the CE swing rows are now met because the CE MIM
shortened L_m. The price is 0.84 dB of S21 and 1.15 points of peak PAE at
tt, with rows s21_mismatch and pae_peak met by 0.005 dB and 0.09 point.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure, before / after
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S21 least, 165 to 175 GHz (dB)
     - 13.20 / 12.36
     - 6.97 / 5.93
     - 1.99 / 0.85
     - 19.24 / 18.62
     - 15.37 / 14.60
   * - S11 greatest (dB)
     - -17.0 / -17.2
     - -20.5 / -20.4
     - -15.2 / -15.2
     - -14.7 / -14.7
     - -12.8 / -12.8
   * - K least, amplifier
     - 144.6 / 169.1
     - 237.5 / 301.9
     - 431.2 / 569.4
     - 69.1 / 70.6
     - 106.9 / 115.8
   * - |delta| greatest
     - 0.9904 / 0.9892
     - 0.9904 / 0.9892
     - 0.9904 / 0.9892
     - 0.9904 / 0.9892
     - 0.9904 / 0.9892
   * - OP1dB (dBm)
     - 8.02 / 7.50
     - 4.38 / 3.39
     - 1.56 / 0.49
     - 11.72 / 11.53
     - 10.60 / 10.46
   * - Psat (dBm)
     - 11.29 / 10.71
     - 7.27 / 6.16
     - 5.04 / 3.87
     - 13.99 / 13.57
     - 13.60 / 13.11
   * - Peak PAE, ramp (%)
     - 6.24 / 5.09
     - 2.33 / 1.59
     - 0.49 / 0.19
     - 10.51 / 9.12
     - 9.09 / 7.77
   * - CE VCE greatest, ramp (V)
     - 1.40 / 1.29
     - 1.32 / 1.24
     - 1.17 / 1.11
     - 1.60 / 1.44
     - 1.45 / 1.33
   * - CE VCE least, ramp (V)
     - 0.59 / 0.65
     - 0.75 / 0.80
     - 0.70 / 0.74
     - 0.55 / 0.57
     - 0.49 / 0.53
   * - CB VCB greatest (V)
     - 1.61 / 1.47
     - 1.01 / 0.85
     - 1.04 / 0.92
     - 2.21 / 2.12
     - 2.26 / 2.17
   * - DC power (mW)
     - 125.5 / 125.4
     - 116.5 / 116.4
     - 117.5 / 117.4
     - 133.3 / 133.2
     - 135.2 / 135.1
   * - Driver K least
     - 3.23 / 3.23
     - 3.49 / 3.49
     - 5.23 / 5.23
     - 1.74 / 1.74
     - 3.02 / 3.02
   * - Driver common-mode K least
     - 0.07 / 0.07
     - 0.24 / 0.24
     - 0.59 / 0.59
     - -0.18 / -0.18
     - 0.00 / 0.00
   * - Output stage common-mode K least
     - -0.91 / -0.91
     - -0.92 / -0.92
     - -0.92 / -0.93
     - -0.90 / -0.90
     - -0.85 / -0.85
   * - Kick decay least (dB)
     - 58.1 / 58.1
     - 58.4 / 58.4
     - 59.2 / 59.2
     - 54.9 / 54.9
     - 50.5 / 50.5
   * - vcb loop phase margin (deg)
     - 73.3 / 73.3
     - 73.0 / 73.0
     - 72.8 / 72.8
     - 80.8 / 80.9
     - 92.5 / 92.5
   * - Output stage K with L_m
     - 9.81 / 13.01
     - 13.09 / 18.11
     - 16.55 / 23.24
     - 6.50 / 8.19
     - 7.77 / 9.81
   * - CE VCE held at the rated input (V)
     - 1.40 / 1.29
     - 1.32 / 1.24
     - 1.16 / 1.09
     - 1.61 / 1.45
     - 1.46 / 1.34
   * - Middle-node step (dB)
     - 2.40 / 1.96
     - 3.09 / 2.40
     - 3.53 / 2.80
     - 0.76 / 0.48
     - 1.48 / 1.10
   * - L_m against the formula (%)
     - 0.68 / 9.74
     - 5.73 / 3.21
     - 5.60 / 3.81
     - 6.96 / 15.90
     - 7.17 / 16.40

The preset of the held bench was made again by ``make held`` on the fitted
design, because the output stage's junctions settle at other temperatures
and the old preset drifted by 0.118 K/ns (row held_tj_drift). Settled, PAE
at tt is 5.23 % at the chip's vcc at the ramp's peak-PAE level (1.29 dBm
available), against 6.37 % before, and the CI bench reads 5.24 % with a
drift of 0.019 K/ns (doc/records/held_pae.txt). The gain bound
and the current-density record were made again on the same design
(sections 22 and 39).

47. Metal1 and TopVia1 rules that the kit's deck passes
=======================================================

The drawn core broke two of the kit's layout rules while its DRC was clean.
Each CB unit's 2.2 um collector plate lay 0.18 um from the notched substrate
rail between the CB rows, where rule M1.e asks 0.22 um beside a line wider
than 0.3 um over a run of more than 1 um (24 places), and the end units'
outer TopVia1 reached 0.27 um past the end of the outp bus (rule TV1.d,
4 places). The kit's deck, which signoff's drc and ``make passives-drc``
run, passes both: its M1.e separates Metal1 from its own wide part and so
sees no space between two lines that are both wide, and its TV1.d measures
the enclosure only where a via lies inside TopMetal1. karvo/drc.py now
reads both rules in full in ``make passives-drc`` (24 and 4 violations on
the old drawing, none on the new). The rail's notch is 0.04 um deeper, and
the outp bus runs 1.9 um past the end units, which gives their TopVia1
0.43 um of TopMetal1.

The wider space takes 1.37 fF from each of outp and outn to gnd in the
extraction (19.68 fF against 20.96 fF; the longer bus adds 0.1 fF back),
which moved the response up in frequency, and row s21_mismatch fell from
11.005 to 10.873 dB (sample 10, at 165 GHz). The balun, interstage and
output MIM were searched again, one value at a time in steps of 4 % halved
when no move helped, for the worst sample's least S21 from 165 to 175 GHz
with S11 below -12 dB (sp bench at tt, extracted core). The search reached
11.35 dB in 14 rounds with S11 at -15.7 dB; its eighth point was taken,
which keeps S11 at -17.2 dB. The table gives the values and the figures at
tt (extracted core). Before, they come from the CI run of f8dadb3 and the
gain-bound and current-density records that tree carried. After, they come
from ``signoff run signoff/karvo.toml`` on the new values, with the held
preset, the gain bound and the current-density record made again on that
run's tree (python -m karvo.held, karvo.gmax_bound and
karvo.current_density, the commands of their make targets).

.. list-table::
   :header-rows: 1

   * - Value or figure
     - Before
     - After
   * - Balun secondary
     - 25.7 pH
     - 27.8 pH
   * - Interstage, primary and secondary
     - 59.79 and 4.877 pH
     - 62.18 and 5.275 pH
   * - Output MIM, each output
     - 42 fF
     - 37.16 fF
   * - S21, least from 165 to 175 GHz
     - 12.36 dB
     - 12.33 dB
   * - S21 over 10 mismatch samples
     - 11.005 dB
     - 11.228 dB
   * - OP1dB
     - 7.50 dBm
     - 7.53 dBm
   * - Peak PAE, ramp and held
     - 5.09 and 5.24 %
     - 5.11 and 5.21 %
   * - Gain step from L_m
     - 1.96 dB
     - 1.65 dB
   * - Gain bound at slow_cold and slow_hot
     - 8.17 and 2.96 dB
     - 8.34 and 3.13 dB
   * - One side's current, rated input held
     - 25.0 mA
     - 25.4 mA
   * - Paths over the current density, rated input held, tt and fast_cold
     - 2 and 9
     - 4 and 11

The new networks drive the output stage a little harder at the rated input,
so the miss of section 39 grows. The output transformer's EM structure takes
the outp bus from the drawing, and its fit was made on the shorter bus; the
0.7 um added at each end lies beyond the last collector tap. One run of the
new drawing at 170 GHz alone (em/out_xfmr.py with ``--frequencies 170``,
same mesh, 2026-12-24, not recorded in doc/records/) meshed to 36916
tetrahedra and gave lp 27.55 pH, ls 29.72 pH, k -0.363, Qp 17.5 and Qs 13.9,
against the record's 27.54 pH, 29.68 pH, -0.365, 17.6 and 13.7, with the
p1 shunt of the record taken off; the full sweep and the fit were not run
again.
