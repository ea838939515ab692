=============
Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand from the kit's model files and
process specification, and reported only faults they could show. A second
review of the plan added case S1. The table below keeps each finding, its
severity, the fix taken in the plan or the design, and the test or run that
covers it. The last column says whether that test exists in the tree now.
Figures in the table come from ``signoff run signoff/karvo.toml`` on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The RF current through L_m swings the CE collector by I_e w L_m. With
       vcb a fixed fraction of vcc the CE sits at 0.68 V at slow_cold and
       saturates in its trough.
     - serious
     - vcb is regulated to about 2.4 VBE (karvo_cbdiv), so the CE sits
       between 0.92 and 1.08 V at every corner. A 19 fF MIM on each CE
       collector brings the formula's L_m from 44 pH down to 20.9 pH on the
       extracted core, which shrinks the swing.
     - compress prints vce_ce_min, vce_ce_max and vcb_cb_max; project rows
       ce_vce_least, ce_vce_greatest and cb_vcb_greatest hold them at every
       corner. Exists. The first two are missed at the fast corners (0.31 V
       and 1.82 V) and listed.
   * - R2
     - The CB emitter admittance is inductive at 170 GHz, so Cm1 read as
       Im(Y)/w is negative and the formula gives nonsense.
     - serious
     - Cm1 and Cm2 are the junction and diffusion capacitances of each side
       at the operating point plus the wiring. The sizing refuses a
       capacitance of 0 or less and an L_m outside 10 to 80 pH.
     - pytest of ``lm_from_caps`` (114 fF and 35 fF give 32.7 pH, refusals);
       the lm bench prints cm1_ff, cm2_ff, lm_formula_ph and lm_error_pct,
       held by row lm_sizing at tt. Exists.
   * - R3
     - L_m at the formula's value lowers the matched gain by raising the CE's
       Miller feedback, and the tied copy between fixed networks is also
       detuned.
     - serious
     - The lm bench prints the specification's step and the step in Gmax.
       The L_m sweep from 0 to 60 pH is recorded. The step stays negative,
       so the row is handled by the out-of-reach rule once three attempts
       are recorded.
     - lm at tt; ``make lm-sweep`` writes doc/records/lm_sweep.csv and its
       plot. Exists, with three attempts recorded.
   * - R4
     - No netlist holds the decap's plate and strap inductance, Rollet K sees
       only the differential mode, and vcc had no decoupling.
     - serious
     - The decap returns leave each cascode on their own pins and reach gnd
       through a lumped strap coil, 15 pH estimated for the driver and 4 pH
       from the drawn core. karvo_decap is a damped MIM bank on
       vcc, fed through a 0.6 nH bond-wire model in every bench.
     - kick bench at every corner and sp at fast_cold with the strap at 0,
       20 and 40 pH. The kick bench exists (row kick_decay, met), and the
       strap sweep ran on the kick and common-mode benches at fast_cold
       (doc/records/strap_sweep.txt), because differential ports can't see
       the strap.
   * - R5
     - With en low the divider pulls vcb to vcc while the CE bases float, so
       the middle node rises above BVCEO.
     - serious
     - With en low, vcb is pulled to gnd, each ctap and each mirror input is
       clamped to gnd, and every bias branch is off.
     - startup prints ioff_ua and vce_off_max; rows off_current and off_vce
       hold them at every corner (2.8 uA and 0.50 V at worst). Exists.
   * - R6
     - At the cold corners and from a start at zero current, self-heating can
       stall the operating point, and ngspice falls back to a transient
       operating point without an error.
     - serious
     - Every deck prints its bias (isup_ma, vcb_v, vce_ce_v, dtj_k). startup
       starts from en low with uic and waits 50 ns before the edge.
     - project rows on the bias figures of sp, compress, dcpower and startup
       at every corner, and the bias bench's stage currents. Exists.
   * - R7
     - At slow_hot fT and fmax fall so far that each stage loses about 3 dB,
       and the transformers were budgeted below their loss floor.
     - serious
     - Typical S21 was budgeted at 19 dB with 2 mA per unit. The design
       runs the output stage at 1.5 mA a unit for PAE and reaches 13.0 dB
       at tt, because the formula's L_m costs the output stage about 6 dB.
     - sp prints S21 at 160 to 180 GHz at every corner. Exists. Row s21 is
       missed at slow_cold and slow_hot and listed, with the gain bound
       (review C1). The crossing runs are recorded in
       doc/records/crossings.txt.
   * - R8
     - The balun's port list named the same node twice, joining rfin to inn.
     - minor
     - Ports are rfin inp inn ctap gnd.
     - The sp and bias decks show both driver halves biased (8.2 mA a side
       at tt). Exists.
   * - R9
     - The CPU budget left out the planted faults.
     - minor
     - The budget counts faults. The mirror fault is aimed at the bias
       bench, whose four corner runs take about 6 s, because a scratch run
       showed that op1db_typical does not catch it.
     - One timed CI run on a clean clone, recorded in doc/records/ci_run.txt,
       with three faults (mirror ratio, driver base short, layout via).
   * - S1
     - Both halves share vcb and cbgnd, so under differential drive the
       strap carries no current and no bench sees the inductance between
       the mirrored halves. 10 pH a half makes the CB input resistance
       negative.
     - serious
     - Each cascode has per-half CB base feeds (vcbp, vcbn) and decap returns
       (cbgndp, cbgndn), joined at the centre line through 10 pH coils at
       the top level, with the common strap kept. The CB decap is sized to
       be series-resonant with that path at 170 GHz, and 30 ohm of rsil in
       each base feed damps the loop through vcb.
     - A scratch run of the output stage with the coils and a 1 pF decap
       showed K of -0.8 with its middle node tied. sp, compress and lm now
       include the coils at every corner, and row output_stage_k holds
       Rollet K of the output stage with L_m in its networks above 1 at
       every corner (6.5 at worst, fast_cold, extracted core). Exists. The output stage's coils
       take 10.3 pH, estimated from the drawn core (design notes 16); the
       driver's stay an estimate until it is drawn.

Review of the first cut
=======================

The first cut was run at every corner and read as netlists, and a bare unit
cascode was simulated alone at each HBT corner. The findings below went into
the second cut. None eases a requirement. Figures in this table come from
``signoff run signoff/karvo.toml`` on the extracted core unless a line says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1, D1
     - S21 fell from 12.3 dB at tt to -0.08 dB at slow_hot. The bare unit
       cascode loses 6.4 dB of Gmax from tt to slow_hot, 85 C moves no
       tank, and the formula's L_m costs the output stage about 6 dB.
     - serious
     - The gain bound is recorded. The L_m share (19 fF MIM, 8 CB units),
       a CE collector at 1.02 V and centred networks were tried in three
       recorded attempts (design notes 22). The bound with L_m is 8.9 dB
       at slow_cold and 3.7 dB at slow_hot, so rows s21 and op1db stay
       open there.
     - ``make gmax-bound`` (doc/records/gmax_bound.csv); sp at every
       corner prints S21 at 160 to 180 GHz. Exists. s21 and op1db are
       missed at slow_cold and slow_hot and listed.
   * - C2
     - The middle-node step is negative at the formula's L_m, because the
       CB emitter is a low impedance and the coil loads the CE collector.
     - serious
     - On the first cut, row lm_gain_step carried out_of_reach with three
       attempt records (doc/records/lm_attempt_1.txt to lm_attempt_3.txt,
       kept as history). On the redrawn core the tied node shunts the CE's
       current, the row is met and binds again, and L_m stays at the
       formula's value.
     - lm at tt (2.42 dB on the redrawn core). Exists, met.
   * - C3
     - The vcb regulator is a feedback loop whose stability nothing showed.
     - serious
     - The sense network has its own pin, joined to vcb at the top level,
       and the Miller network was resized (design notes 19).
     - cbdiv bench at every corner, Tian's injection over 11 loads up to
       1 mA returned; row cbdiv_stability, least 74.0 deg. Exists, met.
   * - C4, D4
     - Whole-amplifier K is 75 or more, so a driver with its base
       resistors shorted passes, and a driver bench through the balun and
       interstage reads a K raised by their loss.
     - serious
     - The driver bench has its ports at the driver's own bases and
       collectors. It showed K below 0 from 1 to 90 GHz, fixed by a 600 ohm
       collector shunt with a 2 fF neutralizing pair (design notes 8 and
       24). Row driver_k asks for K of 1.2 while the driver is not drawn.
     - driver bench, row driver_k at every corner (least 1.54 at
       fast_cold); fault driver_base_short fails it (1.02). Exists, met.
   * - C5, D6
     - The output units share a base node with no ballast, and m makes an
       array one device, so a hot unit is never simulated. The CB units at
       their higher VCE have the larger thermal loop gain.
     - serious
     - One CE unit and one CB unit are split out at dtemp 5 K. Neither runs
       away, so no ballast was added.
     - thermal bench at every corner, rows thermal_ce_ratio and
       thermal_cb_ratio (1.07 at most, fast_cold; the bench carries its
       own schematic copy of the core). Exists, met.
   * - C6
     - The CB decap is series-resonant with an estimated 10 pH, and |delta|
       sits at 0.9875 at low frequency.
     - minor
     - The decap is 85.6 fF against the drawn path's 10.3 pH, and the
       strap takes 4 pH from the drawn core (design notes 16). The
       networks were retuned with |delta| held below 1.
     - lm and sp on the extracted core; row delta (0.988 at every
       corner). Exists, met. The core's paths are hand estimates (pending
       row core_inductance).
   * - D2
     - More gain at tt brings fast_cold toward the tied chain's 27 dB,
       where whole-amplifier K is 2.5.
     - serious
     - Each stage's own K from 1 to 300 GHz is held under rows.
     - driver_k, output_stage_k (least 5.4, fast_cold) and
       output_stage_k_tied. Exists. The tied copy is below 1 at tt,
       fast_cold and fast_hot (design notes 23) and is listed.
   * - D3
     - In the common mode each CB base sees its coil and the strap, which
       differential ports can't see.
     - serious
     - A common-mode bench joins each stage's bases and collectors. The
       strap was swept on it and on the kick deck.
     - cm bench, rows driver_cm_k and output_stage_cm_k, both below 1 at
       every corner and listed (design notes 9); kick bench at every
       corner, row kick_decay (least 50.9 dB, fast_hot); strap sweep in
       doc/records/strap_sweep.txt. Exists.
   * - D5
     - Under drive the CB bases return avalanche current into vcb, which
       the pMOS pass device can't sink, worst at fast_hot.
     - serious
     - fast_hot is a corner. karvo_cbdiv sinks the returned current through
       a replica of its pass device (design notes 18). compress prints each
       array's base current at the top of the ramp.
     - vcbhold bench at every corner, rows vcbhold_vcb, vcbhold_settled and
       vcbhold_vce_ce. Exists. vcb holds (1.80 to 1.98 V), and the CE
       collector's peak under held drive exceeds 1.5 V at tt and the fast
       corners and is listed.

The drawn core was then measured against the kit's process specification and
its extraction read shape by shape, and the compression figures were checked
against runs with the drive held at each level (findings E1 to E9). One
reviewer then read the revised plan and the work that follows it, by reading
and hand calculation (findings F1 to F5). The table below keeps both sets.
Figures come from ``signoff run signoff/karvo.toml`` on the redrawn core
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Every DC path of the first drawn core was over the current density of
       the process specification (section 2.15, 105 C): three Via1 on a
       unit's collector against 1.9 mA at rest in a CB unit, row joins on
       1.8 um of Metal5, RF pins as Metal3 points.
     - serious
     - 12 CE and 12 CB units a side at 1.2 mA, ten Via1 from each collector
       bar onto a Metal1 plate, buses, joins and pins on TopMetal1 and
       TopMetal2 with via arrays (design notes 29).
     - ``make core-current-density`` (doc/records/core_current_density.txt)
       at five corners, on the ramp and with the rated input held. Exists.
       tt keeps 0.09 mA on the ramp and its held drive meets the CB
       emitter's join within 6 uA; the fast corners draw 2.6 mA a unit and
       are listed (core_drive_fast_corners).
   * - E2
     - No HBT ring was contacted, and the outer CB unit was 35 um from a
       tie; LVS and extraction tie the substrate to gnd.
     - serious
     - Every unit's substrate ring is contacted and strapped to gnd, and the
       mirror and clamps have ties within 20 um.
     - Tie distances in the same record (17.5 um at most, a mirror unit).
       Exists, met.
   * - E3
     - The RF pins were Metal3 under Metal4 and Metal5 and their spacing did
       not fit the lumped values.
     - serious
     - Pins on TopMetal2 with via arrays, every tap at mid-row, pin spacing
       independent of the unit count (design notes 33). The L_m join and the
       output transformer are drawn between them and fitted to EM (design
       notes 42 and 43); the interstage and the balun are the next piece of
       work.
     - doc/records/em_lm_coil.txt and em_out_xfmr.txt; every bench at every
       corner on the fitted models (design notes 46). Exists for L_m and
       the output transformer.
   * - E4
     - The CB emitter coupled to its collector by 8.44 fF and the CE
       collector to the output by 1.09 fF, which made the tied copy
       unstable at the fast corners.
     - serious
     - Collector buses on TopMetal1 2.8 um outside the emitter strips,
       landings no wider than their vias, a grounded shield between the CE
       and CB collector buses.
     - Extraction: ebp to outp 6.58 fF after three attempts against an aim
       of 3 fF, cep to outp 0 fF (design notes 35); row output_stage_k_tied
       met at every corner (least 7.62, fast_cold). Exists.
   * - E5
     - The CE emitters reached ground over up to 41 um of strip, the
       common-mode ground was one Metal3 pin, and the decap plates were
       joined only at the level above.
     - minor
     - A TopMetal2 ground plane stitched at every unit; the CB decaps
       return to it beside each piece, so the cbgnd pin and its strap are
       gone (design notes 32).
     - Estimates in design notes 33; lm and sp on the extracted core. The
       estimates are in no netlist (pending row core_inductance).
   * - E6
     - The ground strip's drop spread the CE unit currents from 1.29 to
       1.86 mA, and an inner CB unit's path was 40 um longer.
     - minor
     - Every tap at mid-row; each CE emitter stitched to the plane at its
       unit.
     - Design notes 33; row thermal_ce_ratio (1.08 at most). Exists. No
       per-unit current of the drawn core is simulated, because the
       extraction holds no resistance.
   * - E7
     - No no-fill layers over the cascode, and no antenna diode at the
       clamps' enable gates.
     - minor
     - NoMetFiller and the Activ and GatPoly no-fill layers over the
       cascode (design notes 30); a dpantenna on enb with its well on vcc
       (design notes 31).
     - DRC and LVS in ``signoff run signoff/karvo_core.toml``. Exists.
       signoff does not check antennas.
   * - E8
     - Peak PAE at tt was 4.96 % by the ramp and about 4.85 % once
       self-heating settles, and the ramp read the supply ahead of the bond
       wire.
     - serious
     - Peak PAE raised with margin, and held with the drive held until the
       junctions settle, at the chip's vcc (design notes 41).
     - ``make held`` (6.37 % settled at tt, doc/records/held_pae.txt) and
       bench held with rows pae_held and held_tj_drift at tt. Exist, met.
   * - E9
     - The compress and model transients at 0.18 ps were not converged near
       compression.
     - minor
     - The compress deck and the model's stage transients take 0.09 ps.
     - ``make step-study`` (doc/records/step_study.txt): halving 0.09 ps
       moves OP1dB, Psat and peak PAE by 0.03 dB or 0.02 point at most.
       Exists.
   * - F1
     - The current-density rule forces 12 CE and 12 CB units a side, Cm1
       rises, and rows of six carry more middle-node bus than the formula
       leaves for a coil.
     - serious
     - cep and ebp tapped at mid-row side by side on TopMetal2. EM put the
       middle node's buses at 7.3 pH, and the longest join that the ground
       plane's opening allows brings L_m to 12.09 pH with Q 8.5; the CE MIM (42 fF) brings
       the formula within 10 % of it (design notes 42). The fit takes the
       series part only.
     - lm_sizing (9.7 %) on the drawn value; the L_m record; the pytest of
       fitted values (tests/test_em_values.py) and of every L_m instance
       carrying the join's fitted loss (tests/test_bench_copies.py). Exists.
   * - F2
     - The CE base and CB collector buses are in no model, in series with
       the interstage secondary and the output primary.
     - serious
     - inp and outp tapped at mid-row. The output transformer's structure
       reaches the CB collector bus's six tap positions; the interstage's
       will reach the CE base bus (5.9 pH estimate until then).
     - doc/records/em_out_xfmr.txt and the bus table (design notes 44).
       Exists for the CB collector bus; the CE base bus is the next piece of
       work.
   * - F3
     - The slow-corner bound was made with Q 12 passives on the first core.
     - serious
     - The bound is made again on each design; a slow corner at 11 dB or
       more gets three new attempts.
     - ``make gmax-bound`` on the redrawn core: 9.18 dB at slow_cold and
       4.09 dB at slow_hot (doc/records/gmax_bound.csv). Exists. The bound
       on EM-fitted passives is later work.
   * - F4
     - Ports across the winding ends can't see the coupling of a winding's
       halves, which sets a centre tap's common-mode inductance.
     - serious
     - A port on every terminal and unit tap of each EM structure. The
       output transformer's halves are 110 um apart, so kh is zero and each
       primary tap has its own port; a tap lead can't be told from kh at the
       terminals, so it is folded into the fit.
     - The EM records; cm and kick at every corner on the fitted models
       (design notes 46). Exists for the two drawn structures.
   * - F5
     - A held PAE deck of three 25 ns levels would take CI past 30 minutes,
       and one EM sweep over an array-sized ground takes about 18 GB.
     - serious
     - The core redraw and the EM passives are separate pieces of work. The
       held PAE is a make target (``make held``, three 65 ns levels), and CI
       holds one level for 12 ns from preset junction temperatures.
     - CI wall time in doc/records/ci_run.txt; bench held takes 3 to 4
       minutes. Exists.

Review of the redrawn core
==========================

The redrawn core was checked by a clean clone's CI run, by the project's
records read against the Makefile and the netlists, and by runs outside the
project (findings G1 to G4). One reviewer then read the next four pieces of
work against each other and the budgets, by reading and hand calculation
(findings H1 to H8). The table below keeps both sets, and says where a
finding is left to the EM work or to the release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Row lm_gain_step compares the stage with L_m and the tied copy
       between networks centred for the stage with L_m, so part of its step
       is the tied copy's mismatch.
     - minor
     - The stage's maximum available gain at its own terminals (CE bases to
       CB collectors) is recorded with L_m and tied over the L_m sweep, and
       datasheet section 7 gives both steps and says which the row holds.
     - ``make lm-sweep`` (benches/stage.sp): 1.35 dB at the formula's
       15.6 pH, peaking at 1.60 dB near 22.8 pH, against the row's 2.42 dB.
       Exists.
   * - G2
     - The current-density record was made at tt only, and the fast corners
       draw 2.6 mA a unit at the ramp's top against the 2.0 mA of the kit
       cell's collector bar.
     - serious
     - The rated input is 8 dBm available, where tt reaches Psat. The record
       is made at five corners from the ramp and from the drive held at that
       input. The base feed, the rest and driver currents and 16 units a side
       were tried and none holds the fast corners.
     - ``make core-current-density`` at five corners; three attempts
       (doc/records/drive_attempt_1.txt to 3). Exists; the fast corners are
       over and listed.
   * - G3
     - ``make sim`` ran its benches one after another, 11 min 50 s on eight
       cores.
     - minor
     - The benches run side by side, one ngspice thread each, and the table
       prints in a fixed order.
     - Wall time in the README (5 min 22 s on eight cores). Exists.
   * - G4
     - \|delta\| peaks at 0.990 at the low end of the sweep, where the
       transformers are nearly lossless, so fitted passives with less loss
       there may take it to 1.
     - minor
     - Row delta is held at every corner on the fitted passives. Any loss
       added for it is drawn, never a change to a fitted model.
     - Row delta at every corner, on the EM-fitted passives when they come.
       Exists on the lumped models.
   * - H1
     - More units for the fast corners' current would raise Cm1 and Cm2,
       shorten L_m and void coils drawn around the core.
     - serious
     - The current under drive and the unit count are settled on the lumped
       passives before any structure is drawn. The core stays at 12 units a
       side, because 16 drew more current a unit at fast_cold than the bar
       carries.
     - The density record at five corners and drive_attempt_3.txt. Exists.
   * - H2
     - Rows s21 and op1db are out of reach as whole rows, so a later change
       could lose a corner where they are met with CI green.
     - serious
     - Project rows s21_met_corners and op1db_met_corners hold both at tt,
       fast_cold and fast_hot. The gain bound and attempts are made again on
       the released design.
     - The two rows. Exist. The attempts on the released design are later
       work.
   * - H3
     - The CE swing's levers collide: stopping the ramp early leaves the
       rated input untested, a lower CE rest nears row ce_vce_least, and a
       larger CE MIM needs a shorter coil.
     - serious
     - The ramp's top stays at the rated input. The MIM, the rest voltage and
       both together were tried; each that meets the swing raises tt's
       current under drive past the CB emitter's paths.
     - ce_vce_greatest, ce_vce_least, vcbhold_vce_ce; three attempts
       (doc/records/swing_attempt_1.txt to 3). Exists. The drawn L_m's
       42 fF CE MIM now meets both swing rows (1.44 and 1.45 V at
       fast_cold), so neither carries out of reach; the current under drive
       it adds is listed (core_drive_fast_corners).
   * - H4
     - The interstage structure reaches the CE base bus, so a separate model
       of that bus would count it twice; the decap return and the CE
       emitter ground lie inside the core's one gnd net.
     - serious
     - A table of the model that holds each bus, and sensitivity runs or
       inserted elements for paths inside one net.
     - The bus table (design notes 44). Exists; the paths inside the gnd net
       are closed at the release.
   * - H5
     - The three structures that reach the arrays take about 18 GB each, so
       the EM work does not fit one piece of work.
     - serious
     - The EM work is split in two, with a mesh check and dense points from
       140 to 200 GHz.
     - doc/records/em_mesh_check.txt and the run time and memory in each EM
       record: the structures that reach the arrays took 4 to 8 GB and 14 to
       33 minutes on two threads. Exists.
   * - H6
     - CI's recorded wall time is 1133 s, so a held bench has about 11
       minutes of the 30.
     - minor
     - The held bench runs one level for 12 ns from preset temperatures,
       about 3 minutes, sized from 1133 s.
     - CI wall time in doc/records/ci_run.txt. Exists.
   * - H7
     - A 'tool:' row and listed common-mode misses can't stand at a release.
     - minor
     - The common-mode rows are met or get three attempts before the release;
       a remaining 'tool:' row blocks it.
     - ``signoff run --release``. Later work.
   * - H8
     - The held bench in CI presets junction temperatures, and a stale
       preset would pass unseen once the bias changes.
     - minor
     - A row bounds the junction temperature's drift over the held bench's
       last nanoseconds.
     - Row held_tj_drift (0.05 K/ns; 0.013 K/ns from the settled preset,
       -0.110 and +0.125 K/ns with every preset 3 K off on a scratch copy).
       Exists.
   * - I1
     - The ambient rating bounded the junction rise at every drive; S21
       read as met by typical devices when hot.
     - minor
     - Both statements narrowed.
     - doc/records/held_pae.txt for the 31 K; no run holds typical devices
       at 85 C.
