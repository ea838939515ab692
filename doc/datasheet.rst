=======================================
Karvo D-band power amplifier, datasheet
=======================================

1. Description
==============

Karvo is a 170 GHz power amplifier IP in IHP SG13G2 for the transmit path of
a point-to-point backhaul radio. It is a two-stage differential cascode of
npn13G2 devices. A 50 ohm single-ended input drives the driver cascode
through a balun, an interstage transformer couples the driver to the output
cascode, and an output transformer drives a 100 ohm differential load. In
the output cascode a series coil L_m joins each common-emitter collector to
its common-base emitter, and a MIM decap beside each common-base base holds
that base at RF ground.

.. code-block:: text

             +-------+    +---------+    +-------------+    +---------------------+    +--------+
   rfin ---->| balun |===>| driver  |===>| interstage  |===>| output cascode with |===>| output |===> outp, outn
   50 ohm    +---+---+    | cascode |    | transformer |    | L_m, mirror, decaps |    | match  |     100 ohm
                 | ctap   +----+----+    +------+------+    +---+------+----------+    +---+----+
                 |             | vcb        vcc | ctap          | vcb  | ib               | vcc
          +------+------+      |                +---------------+      |
          | driver bias |<-----+---------+                             |
          +------+------+                |                             |
                 ^ ibd          +--------+--------+    ibo             |
                 +--------------+ reference, en   +--------------------+
        iref, en -------------->| vcb regulator   |
                                +-----------------+

Every block is a hand-written SPICE subcircuit in ``cells/``. Only the
output stage's core (the output cascode, its mirror and its decaps) is
drawn, and every figure below that involves it uses its extracted layout.
The coils and transformers are lumped models (section 6).

2. Pins
=======

The top level (``cells/karvo_pa.sp``, subcircuit ``karvo_pa``) has the pins
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Pin
     - Direction
     - Level
     - Description
   * - rfin
     - input
     - 0 V DC
     - 50 ohm single-ended RF input, the balun primary (its other end at gnd)
   * - outp, outn
     - output
     - 0 V DC
     - 100 ohm differential RF output, DC grounded through the output match
   * - vcc
     - supply
     - 2.375 to 2.625 V
     - single supply
   * - gnd
     - ground
     - 0 V
     -
   * - iref
     - input
     - about vcc - 1.2 V
     - bias reference, 100 uA sunk from this pin by the host
   * - en
     - input
     - CMOS at vcc levels
     - enable, active high

3. Operating conditions
=======================

The design is simulated over the conditions in the table below. The five
sign-off corners combine them as listed in section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vcc
     - 2.375 to 2.625 V, fed through a bond wire (0.6 nH, 0.2 ohm)
   * - Temperature
     - 0 to 85 C
   * - Reference current
     - 100 uA sunk from iref (1 Mohm source resistance in the testbenches)
   * - Enable
     - driven through 1 kohm
   * - Source and load
     - 50 ohm single-ended at rfin, 100 ohm differential at outp and outn
   * - Carrier
     - 165 to 175 GHz band, 170 GHz for the large-signal figures

The absolute maximum ratings are given in the table below. The design is
simulated up to them and not beyond. The rated input is the top of the
compress ramp, where tt reaches its saturated output of 10.70 dBm, so a
user may drive the amplifier into saturation and hold it there.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rating
     - Value
   * - Continuous RF input at rfin
     - 8 dBm available from 50 ohm at 170 GHz. At the fast corners this
       input takes the output stage's DC paths over the process
       specification's current density (section 9, section 11).
   * - Supply vcc
     - 2.625 V, where the CB collector-base voltage peaks at 2.25 V under
       that input (fast_hot), against a BVCBO of 3.8 V minimum
   * - Ambient temperature
     - 0 to 85 C. The driver CB junctions are about 31 K above ambient at
       tt with the drive held at the peak-PAE level (``make held``). At rest
       and at the rated input they run hotter, most at the fast corners.
   * - iref, en
     - within gnd and vcc

4. Electrical characteristics
=============================

The corners are tt (typical devices, 2.5 V, 27 C), slow_cold (ss MOS, wcs
HBT, resistors and MIMs, 2.375 V, 0 C), slow_hot (the same at 85 C),
fast_cold (ff MOS, bcs HBT, resistors and MIMs, 2.625 V, 0 C) and fast_hot
(the same at 85 C). The table below gives each figure at every corner from
``signoff run signoff/karvo.toml`` in the CI run of 2026-12-24 (the timed
record of that run is in ``doc/records/ci_run.txt``). Every figure is on the
schematic blocks with the extracted output stage. A dash marks a figure that
a row holds at tt only. The limit column gives the specification's bound, or
a project row's where it says so, and a figure outside it is in bold.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - S21, least from 165 to 175 GHz (dB)
     - 11 min
     - 12.33
     - **5.81**
     - **0.78**
     - 18.88
     - 14.88
   * - S11, greatest from 165 to 175 GHz (dB)
     - -7 max
     - -17.18
     - -18.23
     - -15.44
     - -18.59
     - -14.35
   * - Rollet K, least from 1 to 300 GHz
     - 1 min
     - 169.2
     - 295.3
     - 551.5
     - 72.5
     - 118.0
   * - \|delta\|, greatest from 1 to 300 GHz
     - 1 max
     - 0.989
     - 0.989
     - 0.989
     - 0.989
     - 0.989
   * - Small-signal gain at 170 GHz, transient (dB)
     - 
     - 12.92
     - 7.08
     - 2.01
     - 19.90
     - 15.77
   * - OP1dB at 170 GHz (dBm)
     - 5 min
     - 7.53
     - **3.53**
     - **0.66**
     - 11.28
     - 10.31
   * - Psat at 170 GHz (dBm)
     - 
     - 10.70
     - 6.38
     - 4.05
     - 13.19
     - 12.78
   * - Peak PAE at 170 GHz, ramp (%)
     - 5 min at tt
     - 5.11
     - 1.66
     - 0.19
     - 8.32
     - 7.20
   * - Peak PAE at 170 GHz, drive held, at the chip vcc (%)
     - 5 min at tt (project)
     - 5.24
     - \-
     - \-
     - \-
     - \-
   * - CE collector voltage, greatest over the ramp (V)
     - 1.5 max (project)
     - 1.29
     - 1.24
     - 1.10
     - 1.44
     - 1.34
   * - CE collector voltage, greatest with the rated input held (V)
     - 1.5 max (project)
     - 1.29
     - 1.23
     - 1.09
     - 1.45
     - 1.34
   * - CE collector voltage, least over the ramp (V)
     - 0.4 min (project)
     - 0.65
     - 0.81
     - 0.75
     - 0.57
     - 0.53
   * - CB collector-base voltage, greatest over the ramp (V)
     - 3.0 max (project)
     - 1.58
     - 0.93
     - 0.97
     - 2.21
     - 2.25
   * - Supply current, no drive (mA)
     - 
     - 50.2
     - 49.0
     - 49.4
     - 50.7
     - 51.5
   * - DC power, no drive (mW)
     - 200 max at tt
     - 125.4
     - 116.4
     - 117.4
     - 133.2
     - 135.1
   * - Supply current with en low, less iref (uA)
     - 20 max
     - 2.3
     - 2.2
     - 2.3
     - 2.5
     - 2.5
   * - Start-up settling after en rises (ns)
     - 1000 max
     - 210
     - 288
     - 252
     - 165
     - 144
   * - vcb loop phase margin (deg)
     - 45 min
     - 73.3
     - 73.0
     - 72.8
     - 80.9
     - 92.5

At tt, 10 mismatch samples with fixed seeds give a least S21 in the band of
11.23 dB and a greatest DC power of 135.6 mW. Psat, the small-signal gain of
the transient and PAE away from tt are printed by the compress bench and
held by no row.

The ramp reads PAE in 4 ns, faster than the junctions warm, and takes the
supply power ahead of the bond wire. With the drive held at the ramp's
peak-PAE level (1.29 dBm available) until the junctions settle, PAE at tt
is 5.20 % at the chip's vcc pin and 5.17 % at the supply source, with
10.36 dBm out and the output CE and CB arrays 23.4 and 28.8 K above ambient
(``make held``, extracted core, ``doc/records/held_pae.txt``). 1 dB below
and above that level it is 5.21 and 5.09 %. The CI bench held starts that
level from the settled junction temperatures and reads 5.21 % in 12 ns,
with the junctions drifting by 0.015 K/ns at most.

The S-parameters are plotted below, one curve a corner, from the sp bench
(``make plots``, extracted output stage). ``make touchstone`` writes them as
``build/touchstone/karvo_CORNER.s2p`` (Touchstone 2.0, 50 ohm at port 1 and
100 ohm at port 2).

.. image:: plots/s21_s11.png
   :width: 90%

Output power, transducer gain and PAE against the available input power at
170 GHz are plotted below from the compress bench, which ramps the drive from
-30 dBm to 3 dB past saturation in one transient (``make plots``, extracted
output stage).

.. image:: plots/compress.png
   :width: 90%

5. Linearity
============

AM-AM and AM-PM from 160 to 180 GHz come from the behavioural model fitted at
tt, slow_hot and fast_cold (``make am-pm``, ``doc/records/am_pm.csv``). The
phase is that of the output less its small-signal value.

.. image:: records/am_pm.png
   :width: 90%

Two-tone third-order intermodulation at 170 GHz, with tones 100 MHz and
1 GHz apart, comes from the same model (``make im3``,
``doc/records/im3.csv``). IM3 rises 2 dB for each dB of output power at low
drive and does not depend on the tone spacing, because the networks are flat
within 1.5 GHz of the carrier.

.. image:: records/im3.png
   :width: 90%

6. Passives
===========

L_m and the output transformer are drawn and fitted to EM. The input balun,
the interstage transformer and the coils at the level above the core are
still lumped models with an assumed Q of 12.

Each drawn structure is a klayout.db script (layout/karvo_lm_coil.py and
layout/karvo_out_xfmr.py) that draws TopMetal1 and TopMetal2 between the
core's pads and reaches down to the unit taps of the core's buses that it
feeds, so its fit holds those buses' inductance. ``make em`` simulates it
with EMerge (a finite-element solver) on the kit's stack from 10 to 300 GHz,
with a port at every unit tap and every terminal, and fits the lumped model
to the series part of the result. The shunt capacitance of the core's buses
stays with the extraction. The DC resistance comes from the metals' sheet
and cut resistance. The fitted models are passive from 1 to 300 GHz. The
table below gives each drawn structure at 170 GHz from its EM record, whose
run made the values in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 24 36 10 10 20

   * - Structure
     - Values at 170 GHz
     - Q
     - k
     - EM record
   * - L_m, each half: the join looped round the ebp pad with the core's
       middle-node buses
     - 12.09 pH, 0.62 ohm at DC; the core's own buses hold about 7.3 pH
     - 8.5
     - 
     - doc/records/em_lm_coil.txt
   * - Output transformer, two mirrored halves beside the core, each from
       the outp bus to its own vcc tap
     - primary 27.5 pH, secondary 29.7 pH differential; 37.16 fF MIM from
       each output to the plane
     - 17.6 and 13.7
     - -0.37
     - doc/records/em_out_xfmr.txt

The halves of the output transformer are more than 110 um apart, so they
do not couple (kh 0). The drawing of both structures with the core is
checked by the kit's DRC deck and the project's reading of rules M1.e and
TV1.d (``make passives-drc``, section 9), because the sign-off tool's LVS
and extraction need a device in a cell.

The lumped models below are not drawn yet. A coil's series resistance rises
from a tenth of its 170 GHz value at DC through a skin branch, so its
quality factor is the given Q at 170 GHz, and each terminal carries 4 fF of
the kit's wire load to the substrate. A transformer is two centre-tapped
windings, each made of two coupled halves (coupling kh between halves), with
coupling k between the windings and 5 fF between each primary end and the
secondary end above it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 10 10

   * - Part
     - Values
     - Q
     - k
     - kh
   * - Input balun
     - primary 14.9 pH, secondary 27.8 pH, 28.9 fF MIM across rfin
     - 12
     - 0.7
     - 0.4
   * - Interstage transformer
     - primary 62.18 pH, secondary 5.275 pH
     - 12
     - 0.7
     - 0.4
   * - Core vcb lines, from each vcb pin to the centre line
     - 42 pH each (estimate from the pin positions)
     - 12
     -
     -
   * - Driver CB base and decap joins
     - 10 pH each, strap to gnd 15 pH (estimates)
     - 12
     -
     -

7. Middle-node inductance
=========================

L_m is sized by L_m = (Cm1 + Cm2) / (w^2 Cm1 Cm2) at 170 GHz, where Cm1 is
the capacitance of the CB emitter side to AC ground and Cm2 that of the CE
collector side. The lm bench reads both at the operating point from the
extracted core at tt: Cm1 is 180.3 fF and Cm2 is 102.7 fF, of which 42 fF
is the MIM on each CE collector and 63.0 and 39.8 fF are the extracted
wiring of ebp and cep. The formula then gives 13.40 pH. The drawn join
with the core's own middle-node buses gives 12.09 pH with Q 8.5 at 170 GHz
(section 6), which the netlist carries, 9.7 % under the formula. About
7.3 pH of it lies in the buses, and the join loops as far round the ebp pad
as the ground plane's opening allows, so the CE MIM brings the formula to
the drawing.

The CB emitter side carries 180 fF, which the tied node leaves to shunt the
CE's current, and L_m resonates it with the CE collector side. Between the
same interstage and output networks at tt (lm bench, extracted core, the
CI configuration's run of 2026-12-24), S21 at 170 GHz is -1.18 dB with
L_m and -2.83 dB with the middle nodes tied, a step of 1.65 dB, which row
lm_gain_step holds to the specification's 1.5 dB. The step in each stage's
Gmax between the networks is 1.03 dB. The networks are centred for the
stage with L_m, so part of the step is the tied stage's mismatch in them.
The step falls at the fast corners (-0.31 dB at fast_cold, where the tied
stage has the more S21), where the specification does not hold it. The
sweep of L_m at the stage's own terminals (``make lm-sweep``,
doc/records/lm_sweep.csv) was made on the lumped L_m of 15.5 pH and the
19 fF MIM and has not been made again on the drawn one.

8. Bias and enable
==================

The host sinks 100 uA from iref. A pMOS mirror copies it into 2 mA for the
driver's mirror, whose reference unit runs at the driver units' own density
and which biases the driver bases through the balun's centre tap at 8 mA a
side, and 1.2 mA for the core's mirror, which biases the
output stage at 14.5 mA a side through the interstage's centre tap. A VBE
multiplier with a pMOS pass device and a sink regulates vcb, the CB bases of
both stages, to 1.82 to 2.00 V over the corners, so the output CE collector
sits between 0.96 and 1.10 V at rest. The table below gives the bias at tt
from the bias and sp benches.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - tt
     - Range over corners
   * - Driver collector current, a side (mA)
     - 7.98
     - 7.75 to 8.16
   * - Output CE collector current, a side (mA)
     - 14.5
     - 14.1 to 14.8
   * - vcb (V)
     - 1.94
     - 1.82 to 2.00
   * - Output CE collector voltage at rest (V)
     - 1.05
     - 0.96 to 1.10

With en low every bias branch is off, vcb and both centre taps are pulled to
gnd, and the supply current is 2.51 uA or less besides the current that the
host still sinks from iref. After en rises, the supply current settles within
289 ns at every corner.

9. Layout
=========

The core is drawn by ``layout/karvo_core.py`` from the kit's npn13G2 unit
cells, cap_cmim, rsil, rppd, the HV nMOS clamps and a dpantenna. It measures
112.6 um by 134.2 um (15,114 um2) and holds 2 x 12 CE units, 2 x 12 CB units
and the 2 units of its mirror, each with one 0.07 x 0.9 um emitter, mirrored
about the centre line. Each device is two rows of six running away from the
pins, with every tap at mid-row. Buses, joins and pins are on TopMetal1 and
TopMetal2, every unit's substrate ring is contacted, a TopMetal2 ground plane
is stitched to every CE emitter, and the CB decap (249 fF a side, 12 pieces)
lies along the CB base buses and returns to that plane beside each piece.
The cascode carries the kit's no-fill layers. DRC is clean, LVS matches and
the extraction adds 503 fF of wiring capacitance (``signoff run
signoff/karvo_core.toml``). The kit's deck passes a space under 0.22 um
between two Metal1 lines that are both wider than 0.3 um (rule M1.e) and a
TopVia1 that crosses the edge of its TopMetal1 (rule TV1.d), so
``make passives-drc`` also reads those two rules in full on the core with
the drawn passives; it finds no violation. Every HBT is within 17.5 um of a
substrate tie.

The current density of every DC path is measured from the GDS against the
process specification (section 2.15, 11 years at 105 C) at the rated input
of 8 dBm, with the currents of the compress ramp's top and of the same input
held for 10 ns (``python -m karvo.current_density`` on the CI
configuration's run of 2026-12-24 with the networks of section 6, extracted
core, ``doc/records/core_current_density.txt``). The table below gives each
corner's least margin. The slow corners draw less under drive and keep wide
margins. The 42 fF CE MIM draws about 0.4 mA more a side under drive at tt,
which takes the CB emitter's Metal4 join at mid-row over its limit on the
ramp and held, and at the fast corners a unit carries about 2.8 mA, over the
unit collector exits and the CB emitter paths. This is listed in
section 11.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 30 12 12

   * - Corner
     - Drive
     - mA a unit
     - Least-margin path
     - Margin (mA)
     - Paths over
   * - tt
     - ramp top
     - 2.08
     - ebp Metal4 join, 8 um
     - -0.509
     - 2
   * - tt
     - held
     - 2.11
     - ebp Metal4 join, 8 um
     - -0.902
     - 4
   * - slow_cold
     - held
     - 1.63
     - gnd Via1
     - 0.392
     - 0
   * - slow_hot
     - held
     - 1.54
     - gnd Via2
     - 0.393
     - 0
   * - fast_cold
     - held
     - 2.81
     - ebp Metal4 join, 8 um
     - -6.463
     - 11
   * - fast_hot
     - held
     - 2.69
     - ebp Metal4 join, 8 um
     - -5.631
     - 8

The pins are given in the table below, in the core's own coordinates.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Pin
     - Layer
     - Position (um)
   * - inp, inn
     - TopMetal2
     - (-12.83, 18.30), (12.83, 18.30)
   * - cep, cen
     - TopMetal2
     - (-20.16, 24.20), (20.16, 24.20)
   * - ebp, ebn
     - TopMetal2
     - (-29.24, 21.25), (29.24, 21.25)
   * - outp, outn
     - TopMetal2, on the TopMetal1 bus that the output transformer's primary joins
     - (-38.18, 21.25), (38.18, 21.25)
   * - gnd
     - TopMetal2
     - (0, -6.5), on the ground plane
   * - vcc
     - TopMetal2
     - (-27.0, -38.2)
   * - vcbp, vcbn
     - Metal2
     - (-55.41, 58.5), (55.41, 58.5)
   * - ib, ctap, enb
     - Metal2
     - bias tracks at y = -36.4, -41.8 and -43.6

.. image:: karvo_core_layout.png
   :width: 70%

10. Behavioural model
=====================

The model (``karvo/model.py``) is a complex-envelope model at the carrier. The
five blocks are scikit-rf two-ports: the balun, the interstage and the output
match from their own S-parameters, and the driver and output stages
de-embedded from each stage's S-parameters in its networks. Each active
stage adds a Rapp curve for AM-AM, a phase shift alpha u^2 / (1 + beta u^2)
for AM-PM and a supply current that rises with u^2 and u^4, where u is the
stage's linear output over its saturated amplitude. The networks give the
shape against frequency, and each stage's own transient sets its gain at
170 GHz.

The model bench (``signoff sim signoff/karvo.toml model``) fits the model at a
corner from seven simulations: the passives and each stage in its networks
by .sp, each stage under a ramped 170 GHz drive, and the whole amplifier's
ramped drive for comparison. The driver stage is loaded by the output
stage's input impedance at 170 GHz and the output stage is driven from the
driver stage's output impedance, each as a parallel R and C. The table below
lists the fitted parameters of the CI run; amplitudes are volts peak, the
driver's from the incident wave at rfin to the output stage's differential
base voltage, the output stage's from there to the 100 ohm load.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Driver gain (V/V)
     - 1.809
     - 1.262
     - 0.908
     - 2.696
     - 2.098
   * - Driver saturated amplitude (V)
     - 0.496
     - 0.397
     - 0.404
     - 0.583
     - 0.615
   * - Driver smoothness p
     - 1.96
     - 2.05
     - 1.53
     - 1.93
     - 1.69
   * - Driver AM-PM alpha (rad), beta
     - -0.226, 0.196
     - -0.155, 0.157
     - -0.157, 0.157
     - -0.314, 0.205
     - -0.281, 0.182
   * - Output stage gain (V/V)
     - 3.429
     - 2.509
     - 1.953
     - 5.129
     - 4.109
   * - Output stage saturated amplitude (V)
     - 1.927
     - 1.830
     - 1.727
     - 2.141
     - 2.095
   * - Output stage smoothness p
     - 1.71
     - 1.25
     - 1.25
     - 2.00
     - 2.37
   * - Output stage AM-PM alpha (rad), beta
     - -0.145, 0.000
     - -0.149, 0.000
     - -0.183, 0.000
     - -0.175, 0.000
     - -0.175, 0.000
   * - Quiescent supply current (mA)
     - 50.1
     - 49.0
     - 49.4
     - 50.8
     - 51.5
   * - Model OP1dB (dBm)
     - 7.91
     - 3.88
     - 0.90
     - 10.87
     - 10.51
   * - Transistors' OP1dB (dBm)
     - 7.53
     - 3.53
     - 0.66
     - 11.28
     - 10.31
   * - Difference (dB), 1 max
     - 0.38
     - 0.35
     - 0.23
     - 0.41
     - 0.19

The model is used from Python as follows, with the folder of a model bench
run.

.. code-block:: python

   from karvo.model import Model
   model = Model.from_run("build/signoff/karvo/spec/model/tt")
   print(model.op1db_dbm(170e9), model.sweep([-20, 0], 165e9)["pout_dbm"])

The AM-AM fits leave 0.09 dB rms or less and the AM-PM fits 2.3 deg rms or
less. The model carries no memory beyond the networks, and its supply
current is fitted only up to the drive of its block simulations (u of 1.0 to
3.6) and held there above it.

11. Figures not met
===================

The figures in the table below miss the specification's limit or a project
row. Each stands in ``signoff/pending`` with its reason, and the first two
are locked rows.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 44

   * - Row
     - Limit
     - Best figure
     - Reason
   * - S21 in band
     - 11 dB min
     - 0.78 dB at slow_hot, 5.81 dB at slow_cold
     - The gain bound of two stages on the fitted design is below 11 dB at
       the slow corners (8.34 and 3.13 dB, ``doc/records/gmax_bound.csv``),
       three attempts recorded. S21 is also below 11 dB with typical
       devices at 85 C, at both supply ends; no corner of the project holds
       that case, and the gain bound was not made for it.
   * - OP1dB
     - 5 dBm min
     - 0.66 dBm at slow_hot, 3.53 dBm at slow_cold
     - With 2 to 7 dB of chain gain the driver saturates first.
   * - Common-mode K of each stage
     - 1 min
     - -0.18 (driver), -0.93 (output stage)
     - Each stage's common-mode port is nearly lossless with 50 ohm on its
       joined terminals. In the amplifier every kick response decays by
       50.5 dB or more within 1 ns.
   * - Current density at the rated input
     - process specification, section 2.15
     - 2.81 mA a unit held at fast_cold, 11 paths over; 16.9 of 16.0 mA on
       the CB emitter's join at tt, held
     - At the fast corners the same input drives the output stage deeper
       into saturation, which draws twice its rest current, and the 42 fF
       CE MIM that the drawn L_m needs adds about 0.4 mA a side at tt.
       Neither the base feed, the rest and driver currents nor 16 units a
       side hold it, three attempts recorded
       (``doc/records/drive_attempt_1.txt`` to 3).
   * - Sign-off of the drawn passives
     - sign-off tool
     - DRC clean with the core (kit deck)
     - The tool's LVS and extraction need a device in a cell, and a drawn
       coil or transformer has none, so ``make passives-drc`` runs the
       kit's KLayout deck on them with the core in CI (a 'tool:' row).
   * - DRC rules M1.e and TV1.d
     - sign-off tool
     - no violation (the project's reading)
     - The kit's deck that the tool runs passes a space under 0.22 um
       between two Metal1 lines that are both wider than 0.3 um, and a
       TopVia1 that crosses the edge of its TopMetal1, so ``make
       passives-drc`` reads both rules in full on the core with the drawn
       passives in CI (a 'tool:' row).
