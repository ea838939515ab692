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

8. vcb lost under returned base current
=======================================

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

9. Phase margin of the loop with the sink
=========================================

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

10. Off current after power-up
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

11. CE collector above the swing budget under held drive
========================================================

The vcbhold deck holds the 170 GHz drive at the compress deck's top power
for 10 ns. The regulator holds vcb within 16 mV of its rest value at every
corner, but the output CE collector peaks at 1.80 V at fast_cold, 1.64 V at
fast_hot and 1.52 V at tt (signoff sim, schematic), against the 1.5 V of the
swing budget. The CB bases return 0.10 mA from each output array at
fast_hot, 0.13 mA net of the driver's base current, which the 0.3 mA divider
still absorbs, so vcb rises by only 8 mV. The peak comes from the swing that
L_m puts on the CE collector (I_e w L_m), as in the compress deck's own row,
and not from a drift of vcb. Not fixed in the first cut.
