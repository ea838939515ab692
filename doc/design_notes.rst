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
budget of 19 dB at tt assumed an output stage gain of 11 dB. Not fixed in the
first cut.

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

S21 over the 10 mismatch samples at tt falls to 10.48 dB, below the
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
terminate both stages. Not fixed in the first cut.

10. Tied output stage unstable above the band
=============================================

With the lm bench swept from 1 to 300 GHz instead of 140 to 200 GHz, the
output stage with its middle nodes tied has K of 0.58 at 217 GHz at
fast_cold (lm bench, schematic). The stage with L_m holds K of 5.3 or more.
The tied copy is the reference of the gain step, not the design, so the row
is recorded and left open.
