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
now runs at 2 mA, the CE units' own density, with an rppd in its collector
that drops it to the CE's VCE. The ratio then holds from 0 to 85 C (40.9 to
42.2 mA for both sides). karvo_ref sources 2 mA into ibo to match.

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

The formula on the operating-point capacitances of the bare middle node gives
Cm1 = 134.8 fF (the CB's diffusion and junction capacitance plus wiring) and
Cm2 = 24.1 fF, so L_m = 43 pH. The amplifier's S21 at 170 GHz then fell to
10.4 dB against 15.2 dB with 20 pH. The CB emitter is a low impedance
(1/gm of about 1.3 ohm a side), so Cm1 shunts little current and the coil
mostly adds an inductive load to the CE collector, which raises its Miller
feedback. A 40 fF MIM on each CE collector raises Cm2 to 63.9 fF, so the
formula gives 20.2 pH, and the amplifier's S21 at 170 GHz came back to
12.7 dB. The CE collector also swings less.

The L_m sweep at tt (doc/records/lm_sweep.csv, from the lm bench on the
schematic) shows S21 of the stage in its networks peaking at 5 pH, 0.3 dB
above the tied stage, and falling by about 0.45 dB a pH beyond 10 pH. Gmax of
the embedded stage falls from 10.2 dB tied to 4.1 dB at 20 pH. The
specification's gain step of at least 1.5 dB is not met at any L_m in the
sweep. Attempts so far:

.. list-table::
   :header-rows: 1

   * - Attempt
     - L_m
     - Gain step at tt
   * - 1: formula on the bare middle node, networks tuned for 33 pH
     - 33 pH (plan's estimate)
     - -7.27 dB
   * - 2: 40 fF MIM on each CE collector, formula value
     - 20.2 pH
     - -6.64 dB

S21 of the stage with L_m can never exceed its Gmax, 4.1 dB at 20.2 pH. A
step of 1.5 dB would then need the tied stage, whose Gmax is 10.2 dB, to lose
at least 7.6 dB to mismatch in the same networks, which the broadband
transformers do not cause (it loses 3.4 dB now). The row is therefore not
expected to be met with L_m at the formula's value in this kit's model.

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

S21 at 170 GHz is 12.7 dB at tt, 7.2 dB at slow_cold, 2.1 dB at slow_hot and
19.0 dB at fast_cold (signoff run, schematic). The hbt wcs corner lowers fT
and fmax, the cap wcs corner moves the tanks down, and the output stage
carries the 6.5 dB cost of L_m, so the chain has no margin left. The plan's
budget of 19 dB at tt assumed an output stage gain of 11 dB. Not fixed in the
first cut.
