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
                 | ctap   +----+----+    +------+------+    +---+------+------+---+    +---+----+
                 |             | vcb        vcc | ctap          | vcb  | ib   | cbgnd     | vcc
          +------+------+      |                +---------------+      |      |
          | driver bias |<-----+---------+                             |    strap to gnd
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

4. Electrical characteristics
=============================

The corners are tt (typical devices, 2.5 V, 27 C), slow_cold (ss MOS, wcs
HBT, resistors and MIMs, 2.375 V, 0 C), slow_hot (the same at 85 C),
fast_cold (ff MOS, bcs HBT, resistors and MIMs, 2.625 V, 0 C) and fast_hot
(the same at 85 C). The table below gives each figure at every corner from
``signoff run signoff/karvo.toml`` in the CI run of 2026-12-20 (the timed
record of that run is in ``doc/records/ci_run.txt``). Every figure is on the
schematic blocks with the extracted output stage. A dash marks a figure that
the specification holds at tt only. The limit column gives the
specification's bound, and a figure outside it is in bold.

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
     - 12.57
     - **5.89**
     - **0.98**
     - 19.72
     - 16.17
   * - S11, greatest from 165 to 175 GHz (dB)
     - -7 max
     - -14.68
     - -15.17
     - -15.34
     - -16.26
     - -14.82
   * - Rollet K, least from 1 to 300 GHz
     - 1 min
     - 137.8
     - 219.3
     - 387.3
     - 67.1
     - 104.0
   * - \|delta\|, greatest from 1 to 300 GHz
     - 1 max
     - 0.988
     - 0.988
     - 0.988
     - 0.988
     - 0.988
   * - Small-signal gain at 170 GHz, transient (dB)
     -
     - 13.31
     - 7.34
     - 2.45
     - 20.02
     - 16.38
   * - OP1dB at 170 GHz (dBm)
     - 5 min
     - 7.22
     - **3.31**
     - **0.23**
     - 10.86
     - 9.42
   * - Psat at 170 GHz (dBm)
     -
     - 10.20
     - 6.42
     - 3.97
     - 12.71
     - 12.34
   * - Peak PAE at 170 GHz (%)
     - 5 min at tt
     - **4.96**
     - 1.72
     - 0.23
     - 8.63
     - 7.09
   * - Supply current, no drive (mA)
     -
     - 51.8
     - 49.6
     - 51.9
     - 52.5
     - 54.7
   * - DC power, no drive (mW)
     - 200 max at tt
     - 129.6
     - \-
     - \-
     - \-
     - \-
   * - Supply current with en low, less iref (uA)
     - 20 max
     - 2.3
     - 2.2
     - 2.3
     - 2.5
     - 2.5
   * - Start-up settling after en rises (ns)
     - 1000 max
     - 213
     - 291
     - 257
     - 167
     - 147
   * - vcb loop phase margin (deg)
     - 45 min
     - 74.5
     - 74.0
     - 74.4
     - 75.2
     - 91.9

At tt, 10 mismatch samples with fixed seeds give a least S21 in the band of
11.77 dB and a greatest DC power of 148.9 mW. Psat, the small-signal gain of
the transient and PAE away from tt are printed by the compress bench and
held by no row.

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

Every coil and transformer is a lumped model. A coil's series resistance
rises from a tenth of its 170 GHz value at DC through a skin branch, so its
quality factor is the given Q at 170 GHz, and each terminal carries 4 fF of
the kit's wire load to the substrate. A transformer is two centre-tapped
windings, each made of two coupled halves (coupling kh between halves), with
coupling k between the windings and 5 fF between each primary end and the
secondary end above it. The table below lists the passives of the signal
path and the coils at the level above the core.

.. list-table::
   :header-rows: 1
   :widths: 30 40 10 10 10

   * - Part
     - Values
     - Q
     - k
     - kh
   * - Input balun
     - primary 14.9 pH, secondary 29.2 pH, 28.9 fF MIM across rfin
     - 12
     - 0.7
     - 0.4
   * - Interstage transformer
     - primary 64.1 pH, secondary 8.1 pH
     - 12
     - 0.7
     - 0.4
   * - Output match
     - primary 36 pH, secondary 35.5 pH, 6.7 fF MIM across the outputs
     - 12
     - 0.7
     - 0.4
   * - L_m, each half
     - 20.9 pH
     - 12
     -
     -
   * - Core CB base and decap joins
     - 10.3 pH each, strap to gnd 4 pH (estimates from the drawing)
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
extracted core at tt: Cm1 is 125.2 fF and Cm2 is 63.1 fF, of which 19 fF is
the MIM on each CE collector. The formula then gives 20.89 pH, and the
netlist carries 20.9 pH (0.03 % off).

The MIM share and the CB to CE size ratio (8 to 10 units) were chosen for the
most Gmax at the formula's L_m at tt and slow_hot. The gain step that L_m
should bring over the same stage with its middle nodes tied is -7.77 dB at
tt, against the specification's 1.5 dB. The CB emitter is a low impedance in
this kit's device model, so the tied node loses little, and the coil's swing
at the CE collector lowers the gain. Three recorded attempts
(``doc/records/lm_attempt_1.txt`` to ``lm_attempt_3.txt``) show the step out
of reach, and the row stays printed as unmet.

8. Bias and enable
==================

The host sinks 100 uA from iref. A pMOS mirror copies it into 1 mA for the
driver's mirror, which biases the driver bases through the balun's centre
tap at 8 mA a side, and 1.5 mA for the core's mirror, which biases the
output stage at 15 mA a side through the interstage's centre tap. A VBE
multiplier with a pMOS pass device and a sink regulates vcb, the CB bases of
both stages, to 1.82 to 2.00 V over the corners, so the output CE collector
sits between 0.93 and 1.08 V at rest. The table below gives the bias at tt
from the bias and sp benches.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - tt
     - Range over corners
   * - Driver collector current, a side (mA)
     - 8.35
     - 7.66 to 9.23
   * - Output CE collector current, a side (mA)
     - 15.2
     - 14.7 to 15.5
   * - vcb (V)
     - 1.94
     - 1.82 to 2.00
   * - Output CE collector voltage at rest (V)
     - 1.02
     - 0.93 to 1.08

With en low every bias branch is off, vcb and both centre taps are pulled to
gnd, and the supply current is 2.51 uA or less besides the current that the
host still sinks from iref. After en rises, the supply current settles within
291 ns at every corner.

9. Layout
=========

The core is drawn by ``layout/karvo_core.py`` from the kit's npn13G2 unit
cells, cap_cmim, rsil and rppd. It measures 106.8 um by 76.5 um (8164 um2)
and holds 2 x 10 CE units, 2 x 8 CB units and the 2 units of its mirror, each
with one 0.07 x 0.9 um emitter, mirrored about the centre line. The decaps
(85.6 fF each) sit beside the CB bases. DRC is clean, LVS matches and the
extraction adds 190 fF of wiring capacitance (``signoff run
signoff/karvo_core.toml``).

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
     - 1.861
     - 1.393
     - 1.031
     - 2.445
     - 2.024
   * - Driver saturated amplitude (V)
     - 0.535
     - 0.441
     - 0.447
     - 0.604
     - 0.640
   * - Driver smoothness p
     - 1.94
     - 2.02
     - 1.49
     - 1.72
     - 1.65
   * - Driver AM-PM alpha (rad), beta
     - -0.218, 0.177
     - -0.159, 0.152
     - -0.173, 0.214
     - -0.262, 0.159
     - -0.245, 0.159
   * - Output stage gain (V/V)
     - 3.477
     - 2.338
     - 1.809
     - 5.716
     - 4.549
   * - Output stage saturated amplitude (V)
     - 1.560
     - 1.196
     - 1.153
     - 1.968
     - 1.956
   * - Output stage smoothness p
     - 1.87
     - 1.80
     - 1.43
     - 2.02
     - 1.75
   * - Output stage AM-PM alpha (rad), beta
     - -0.106, 0.003
     - -0.101, 0.000
     - -0.126, 0.060
     - -0.116, 0.000
     - -0.107, 0.037
   * - Quiescent supply current (mA)
     - 51.7
     - 49.5
     - 51.8
     - 52.6
     - 54.7
   * - Model OP1dB (dBm)
     - 7.53
     - 3.90
     - 0.58
     - 10.38
     - 9.42
   * - Transistors' OP1dB (dBm)
     - 7.22
     - 3.31
     - 0.23
     - 10.86
     - 9.42
   * - Difference (dB), 1 max
     - 0.31
     - 0.59
     - 0.35
     - 0.48
     - 0.00

The model is used from Python as follows, with the folder of a model bench
run.

.. code-block:: python

   from karvo.model import Model
   model = Model.from_run("build/signoff/karvo/spec/model/tt")
   print(model.op1db_dbm(170e9), model.sweep([-20, 0], 165e9)["pout_dbm"])

The AM-AM fits leave 0.09 dB rms or less and the AM-PM fits 1.9 deg rms or
less. The model carries no memory beyond the networks, and its supply
current is fitted only up to the drive of its block simulations (u of 1.5 to
3.1) and held there above it.

11. Figures not met
===================

The figures in the table below miss the specification's limit. Each stands in
``signoff/pending`` with its reason, and the first four are the locked rows.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 44

   * - Row
     - Limit
     - Best figure
     - Reason
   * - S21 in band
     - 11 dB min
     - 0.98 dB at slow_hot, 5.89 dB at slow_cold
     - The gain bound of two stages with L_m at the formula's value is below
       11 dB at the slow corners (``doc/records/gmax_bound.csv``), three
       attempts recorded.
   * - OP1dB
     - 5 dBm min
     - 0.23 dBm at slow_hot, 3.31 dBm at slow_cold
     - With 2 to 7 dB of chain gain the driver saturates first.
   * - Peak PAE at tt
     - 5 % min
     - 4.96 %
     - A larger driver shunt and neutralizing pair gave more PAE but left
       the driver unstable at a corner crossing, three attempts recorded.
   * - Gain step from L_m at tt
     - 1.5 dB min
     - -7.77 dB
     - Out of reach in this kit's device model (section 7).
   * - CE collector swing
     - 0.4 to 1.5 V
     - 0.31 to 1.82 V at the fast corners
     - The RF current through L_m swings the CE collector by I_e w L_m.
   * - K of the tied output stage
     - 1 min
     - -1.34 at fast_cold
     - The drawn core couples each CB emitter to its collector, which the
       tied copy turns into a path around the CB device. The stage with L_m
       holds K of 5.4 or more.
   * - Common-mode K of each stage
     - 1 min
     - -0.25 (driver), -0.99 (output stage)
     - Each stage's common-mode port is nearly lossless with 50 ohm on its
       joined terminals. In the amplifier every kick response decays by
       50.9 dB or more within 1 ns.
