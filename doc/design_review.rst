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
schematic.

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
     - vcb is regulated to about 2 VBE (karvo_cbdiv), so the CE sits near
       0.9 V at every corner (0.85 to 0.99 V in the sp deck). A 40 fF MIM on
       each CE collector brings the formula's L_m from 43 pH down to about
       21 pH, which shrinks the swing.
     - compress prints vce_ce_min, vce_ce_max and vcb_cb_max; project rows
       ce_vce_least, ce_vce_greatest and cb_vcb_greatest hold them at every
       corner. Exists. The first two are missed at fast_cold and listed.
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
       20 and 40 pH. Not built yet, listed in signoff/pending.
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
     - Typical S21 was budgeted at 19 dB with 2 mA per unit. The first cut
       runs the output stage at 1.5 mA a unit for PAE and reaches 12.3 dB
       at tt only, because the formula's L_m costs the output stage about
       6 dB.
     - sp prints S21 at 165, 170 and 175 GHz at every corner. Exists. Row
       s21 is missed at slow_cold and slow_hot and listed; the crossing runs
       are not built yet.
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
     - One timed CI run on a clean clone, recorded in doc/records/ci_run.txt.
       Exists for this first cut, which has one fault (the mirror ratio,
       aimed at the bias bench at every corner).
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
