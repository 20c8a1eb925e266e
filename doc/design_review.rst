..
   ---------------------------------------------------------------------------
   design_review.rst  Review findings against the plan and their covers
   ---------------------------------------------------------------------------

=========================================
Design review of the self-tuning notch IP
=========================================

1. Findings
===========

The plan was reviewed by hand calculation before any design work, and again after a second
reading of the plan. Each finding below was worked as a concrete failing case. The table gives
the case, its severity, the fix that was made and the test or run that covers it. A cover that
belongs to a later stage is marked as such, and until then the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An unchopped replica with a 4 mV input offset (1.62 V, 1 % load mismatch) moves the
       notch by about 4 % sigma, so a third of the mismatch runs fail.
     - High
     - The replica is chopped at the middle edge of a two-period window, with Vth/Vin = 44/7
       (44.167/7 since the review of the first cut, R3-1).
     - Rows fnotch_mm and depth_mm (40 runs at 1.62 V); replica block bench, whose bench copy
       of the replica carries a 5 mV gm input offset (row chop_residue, 0.25 %)
   * - DR-2
     - The three CMFB loops on node 3 measured one at a time never cross 0 dB, while their sum
       crosses with 22 to 42 degrees.
     - High
     - Every cmc of a node is broken together with one injected signal, and each CMFB is
       compensated for its node's summed gain.
     - cmfb bench, row cmfb_pm at slow; the same bench at tt and fast as information
   * - DR-3
     - A SAR that keeps a bit when C is too small truncates, so the notch lands up to 1.4 %
       high.
     - Medium
     - The core arrays carry half a unit more fixed capacitance than the replica's, which turns
       truncation into rounding.
     - notch bench code and fnotch at each corner; a sweep of gm/C over the range with the
       model, which finds the code within one of the rounding code with no comparator offset,
       and two low at 6 of 201 points with +2 mV (F23)
   * - DR-4
     - At 95.5 mV DC the replica reads a compressed Gm, so the notch lands 2 % high.
     - Medium
     - The two-period window halves Vin to about 46 mV at tt (51 mV at fast), and the unit is
       held to -56 dBc at 75 mV peak.
     - ota_gm block bench (row gm_compression, 0.2 %); row hd3
   * - DR-5
     - The comparator input pair loads the replica node with about 80 fF that no core node
       carries, so the core ends 1.5 to 2.5 % light.
     - Medium
     - Each core node carries a copy of the comparator input pair in its reset state, and the
       replica load is trimmed to the core nodes.
     - nodecap block bench (row node_match, 10 fF); fnotch rows
   * - DR-6
     - Two cycles a bit leave no time to register the decision before the next reset.
     - High
     - Four cycles a bit, with reset raised only after the decision is registered and the
       replica input returned to zero at the strobe.
     - notch bench cal_cycles and fnotch; the controller alone in Icarus against the sequence,
       edge by edge (row cal_sequence); the logic bench around the model comes in stage 3
   * - DR-7
     - A calibration taken before the CMFBs settle resolves the MSB wrongly at fast.
     - High
     - The notch and hd3 benches start from a 1 us supply ramp from 0 V with the clock running,
       and the controller waits 32 cycles.
     - fnotch, depth and cal_cycles rows from power-up at every corner; row startup
   * - DR-8
     - The top of the tuning range lay 4 % above the fast corner.
     - Medium
     - The range is 0.65 to 1.5 times nominal gm/C.
     - f_precal at each corner; crossing runs before the corners are closed (stage 2)

2. Second review
================

A second reading of the plan and the specification found five more cases. Each was checked by
the shortest simulation that would show it, where one exists, and is kept below with its
outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The code is frozen after start-up. Gm falls as the die warms while the MIM arrays stay,
       so a part calibrated cold drifts out of the 9.5 to 10.5 MHz window when hot, and the
       other way round; every row calibrates at its own temperature and passes.
     - High
     - Background tracking after start-up, built at the review of the first cut (R3-3).
     - Rows drift_cold and drift_hot of the drift benches, at every corner (see R3-3)
   * - R2-2
     - Core nodes 1 and 2 carry different loads (about 155 fF apart at tt), so a replica that
       copies one node misses the other by about 1.5 %.
     - Medium
     - The notch rests on sqrt(C1 C2), so the replica is trimmed to the geometric mean of the
       two nodes less the half unit of DR-3. Matching node 2 to node 1 with dummy inputs, which
       would track the corners better, is not built.
     - nodecap block bench, row node_match (10 fF) at every corner
   * - R2-3
     - No figure showed the rejection at exactly 10.000 MHz, so a notch at 10.4 MHz with a
       shallow floor passed while rejecting the interferer by only 26 dB.
     - Medium
     - The notch bench reports rej_10m_db, the gain at 10.000 MHz below the 1 MHz gain, at
       every corner and mismatch run.
     - Project row rej_10m (30 dB, stretch)
   * - R2-4
     - A bench that resets between calibration and AC parses the netlist again and draws new
       mismatch, so the AC does not show the draw that was calibrated.
     - High
     - The notch bench never resets: it changes the code with alter, which keeps the parsed
       circuit and its draw, and holds the supply steady the same way.
     - notch bench (fnotch_mm and depth_mm, 40 runs at 1.62 V)
   * - R2-5
     - The port table gave the controller no output for the chop at the middle edge or for
       the replica input window, so a replica built to it could not chop.
     - High
     - notch_cal has registered chop and inen outputs, and replica and replica_sw have matching
       ports; the chop switches break before they make.
     - notch bench (calibration through the controller); replica block bench with a 5 mV gm
       input offset (row chop_residue); chop and inen checked edge by edge in Icarus (row
       cal_sequence); the logic bench around the model comes in stage 3

3. Review of the first cut
==========================

The first cut was reviewed by reading its netlists, benches and measurement code, by three short
block simulations and by one notch run at tt with its 40 samples. Three cases came out of it, and
each is fixed in the second stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The nodecap bench read the replica node with its window shut, so the replica gm's output
       capacitance, its CMFB sense gates and the output switch channels were missing (2079 fF
       read against 2125 fF integrating at tt, code 24), and the gm's output conductance
       lengthened the ramp by about 0.5 %. A ladder of 43.5/7 hid both, so every corner landed
       1 to 1.4 % high and the worst mismatch sample kept 30.4 dB at 10.000 MHz.
     - High
     - The replica node is read integrating (window open, chop low, Vin taps shorted, outputs
       held by their own source), the replica's fixed part is trimmed to it, and the ladder
       returns to the ratio of its equation, which carries the gm's output conductance.
     - Row node_match read integrating at every corner; rows fnotch, fnotch_mm and rej_10m
   * - R3-2
     - The startup row was sampled 2 us after the ramp, after the MSB strobe, and compared node
       common modes with vcm alone, so a vcm or bias line still moving passed.
     - Medium
     - The row samples at the first fall of rep_rst, before the MSB window, and adds vcm
       against vdd/2, the replica's precharge against -Vth and the bias lines.
     - Row startup at every corner
   * - R3-3
     - The code was held after start-up. Cooled to -40 C the 40 samples at tt moved to 10.51 to
       10.98 MHz, warmed to 85 C to 9.33 to 9.63 MHz (18.6 dB left at 10.000 MHz).
     - High
     - Separate core and replica code buses, background tracking with a one-unit dead band,
       and a manual code for bring-up.
     - Rows track_walk and track_hold (track bench), drift_cold, drift_hot and their walk rows
       (drift benches) and cal_spur (spur bench) at every corner; tracking and override edge by
       edge in Icarus (row cal_sequence); a temperature ramp through the model in stage 3

4. Review of stages 2 and 3
===========================

The signed-off IP was reviewed by reading its cells, benches, controller, model and
measurement code, by a whole CI run on a clean clone, by two short block runs and a step bench,
and by notch runs with 20 seeded mismatch samples at slow and at fast. The node levels of the
worst slow sample were read from its power-up transient and its operating point. Four cases
came out of it. R4-1, R4-2 and R4-4 are fixed in stage 4, and R4-3 in stage 5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - Schematic cells wrote multi-finger devices with nf > 1, while Magic extracts one device
       a finger and the kit's corner shift and bin follow the w and nf of each line. A w=4.4
       l=0.75 nf=2 nfet carries 11.4 times the current of its two fingers at ss and -40 C. The
       g13 CMFB tails of slow sample 14 carried 72 and 15 uA instead of 5 uA and held node 1 at
       a common mode of 1.36 V against vcm at 0.81 V, and the in-place core Gm differed from
       the schematic unit's by -1.6 % at slow and +1.0 % at fast.
     - High
     - Every multi-finger transistor is written as nf=1 instances, one a finger, each with its
       own junction areas. The replica was trimmed again.
     - LVS of the drawn core (core configuration); rows node_match and node_cm at every
       corner, node_cm_mm in every sample; row core_gm_match of the model bench at every corner
   * - R4-2
     - Mismatch ran at tt only. With 20 seeded samples at slow the calibrated notch spread
       with a sigma of 1.25 % (0.68 % at fast), sample 15 landed at 9.615 MHz and kept 26.1 dB
       at 10.000 MHz, and samples 14 and 17 lost up to 2.6 dB of passband gain through R4-1. No
       binding row failed, since depth is read at the minimum and the mismatch rows sit at tt.
     - High
     - Twenty seeded samples at slow and fast join those at tt. The random error is taken
       apart term by term inside each sample's own run, and its largest terms are sized for
       matching.
     - Rows rej_10m_mm, gain_1m_mm, gain_50m_mm and node_cm_mm (20 samples at every corner,
       1.62 V), fnotch_sigma and rej_10m_33 for the accuracy budget (pending, failure note
       F37); `make mismatch` with 40 samples at every corner and `make accuracy` for the term
       table, both not yet run on the stage 4 sources
   * - R4-3
     - A tracking step that switches many units on dumps the charge of their floating bottom
       plates into nodes 1 and 2. At fast, with a 75 mV peak tone at 10.39 MHz, code 32 to 31
       gave a 14.9 mV peak at the output (-14 dBc) against 0.2 to 0.75 mV steady.
     - Medium
     - The array stays binary, as the specification sets it, and notch_cal applies core steps
       only where the integrator's step_en allows. This is stage 5 work.
     - Not covered yet. The step bench and the controller bench cases for step_en come with
       stage 5.
   * - R4-4
     - The model's g12, g21 and node capacitances were read from the whole-IP AC run that its
       notch was then compared with, so an error of the unit moved both together. The
       independent parts disagreed: the replica ramp by -0.81, +0.62 and -0.54 % at tt, slow
       and fast, and the model calibrated one code away from the transistors at tt and fast.
     - Medium
     - The model takes g12, g21 and the node capacitances from runs of the unit, the core and
       the replica alone at the same corner, and its calibrated notch is compared with the
       transistors' calibrated notch.
     - Row model_fnotch (same codes) with those parameters; rows model_cal_match,
       core_gm_match and ramp_match of the model bench at every corner

5. Review of the plan for the next stages
=========================================

The plan for the stages after the specification was reviewed by reading it against the built
design and its figures. The table gives each case with the change made to the plan. Cases whose
cover belongs to a later stage are marked so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6-1
     - A power-down that resumes tracking from the held code leaves the core at code 32 when
       pd is high at the release of rst_n, and a part woken 125 C colder walks 11 codes in 164
       cycles against 57 for a SAR.
     - High
     - On the fall of pd, and when pd was high at the release of rst_n, notch_cal runs the
       start-up sequence again.
     - Stage 6, not built yet
   * - P6-2
     - A power-down that only turns the bias off leaves the reference ladder and the vcm
       divider across the supply, about a tenth of the active power.
     - High
     - pd opens both ends of the ladder and of the vcm divider.
     - Stage 6, not built yet
   * - P6-3
     - The random budget of 0.33 % a sigma does not close at 1.62 V with the unit Gm as the
       only lever, since the comparator alone costs 0.26 %. A block deck on a sample's seed
       draws other values than that sample's run.
     - High
     - The comparator pair joins the levers, and each term is read inside the sample's own
       run.
     - `make accuracy` (not yet run on the stage 4 sources); rows fnotch_sigma and
       rej_10m_33, pending (failure note F37)
   * - P6-4
     - Forty more samples at slow and at fast add 80 notch runs, about 12 minutes of CI.
     - Medium
     - Twenty samples at slow and at fast in CI, which hold the failing samples 14, 15 and
       17, and forty at every corner as a make target.
     - Mismatch rows of R4-2; `make mismatch`; the CI time in the README
   * - P6-5
     - The high-pass unit counts first planned put twice the input on node 2 across the
       stopband.
     - Medium
     - Units of 1, 1, 4, 4 and 6 for g21, g13, g32, g33 and g31 with gin of 4.
     - Stage 7, not built yet
