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
