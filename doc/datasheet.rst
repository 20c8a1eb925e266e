..
   ---------------------------------------------------------------------------
   datasheet.rst  Datasheet of the self-tuning 10 MHz notch filter
   ---------------------------------------------------------------------------

====================================================
floatless-notch: self-tuning 10 MHz notch filter IP
====================================================

1. Description
==============

floatless-notch is a continuous-time notch filter for the baseband of a receiver on SKY130. It
removes a fixed interferer at 10 MHz ahead of the ADC and passes the rest of the band at unity
gain. The filter is a fully differential Gm-C biquad on the three-node notch network of Prodanov
("Robust high-pass and notch Gm-(grounded) C biquads: how many different topologies are there?",
section 4.1). Every capacitor is a grounded cap_mim_m3_1 array, and the poles and zeros share
g12, g21, C1 and C2, so the depth of the notch does not rest on a matched cancellation.

A replica integrator, a StrongARM comparator and a 6-bit SAR controller set the code of the C1
and C2 arrays at power-up. The replica integrates a fraction of a resistor-ladder reference over
two clock periods and is compared with a larger tap of the same ladder, so the notch is placed
at half the clock frequency by a time and a resistor ratio. After start-up the replica keeps
running in the background and the core code follows the die temperature one unit at a time.

The IP offers the following features:

* Notch at 10 MHz from a 20 MHz clock, at least 30 dB deep at every corner and over mismatch
* Unity passband gain at 1 MHz and at 50 MHz, within 1.5 dB
* Start-up calibration in under 100 clock cycles
* Background tracking over −40 to 85 °C with a one-unit dead band
* Manual code input for bring-up
* 1.62 to 1.98 V supply, at most 2.5 mW at 1.8 V
* Fully differential, 200 fF ADC sampling network taken as part of the output node

2. Block diagram
================

The filter and the calibration path share only the bias, the reference ladder and the supply,
as the figure shows. The number of transconductor units in each position is given in
parentheses.

.. code-block:: text

                      +---------------------------- biquad -----------------------------+
     inp, inn ------->| gin (3) ---> node 3 <--- g33 (3)                                |---> outp, outn
     50 ohm diff.     |                |  ^                                             |     ADC, 200 fF
                      |         g31 (5)|  | g13 (1)                                     |
                      |                v  |                                             |
                      |   +----------------- core (drawn) ------------------------+     |
                      |   |  node 1 --- g21 (1) --> node 2 --- g12 (1) --> node 1 |     |
                      |   |  C1 array, 6 bit                C2 array, 6 bit       |     |
                      |   +-------------------------^-----------------------------+     |
                      +-----------------------------|-----------------------------------+
                                                    | core_code[5:0]
     clk 20 MHz ---> +-----------+                  |
     rst_n      ---> | notch_cal |------------------+
     track_en   ---> | SAR and   |--- rep_code[5:0], rep_rst, chop, inen ---> replica (gm unit,
     ovr_en     ---> | tracking  |                                             array copy)
     ovr_code   ---> |           |<--- cmp --- strongarm <--------------------------+
                     +-----------+--- strobe ------^

     iref 10 uA ---> bias (vbn, vbnc, vbp, vbpc, vcm)     refgen ladder (Vin, Vth) ---> replica

3. Pin description
==================

The analog top level (subcircuit notch) has the pins in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - Supply, 1.62 to 1.98 V, and ground
   * - inp, inn
     - analog in
     - Differential input, common mode at vcm
   * - outp, outn
     - analog out
     - Differential output (node 3), loaded by the ADC
   * - iref
     - analog in
     - Reference current of 10 µA into the bias cell
   * - vcm
     - analog out
     - Common-mode level (vdd/2) for the source that drives the input
   * - core0 to core5
     - digital in
     - Code of the C1 and C2 arrays, from core_code
   * - rep0 to rep5
     - digital in
     - Code of the replica arrays, from rep_code
   * - rep_rst, chop, inen
     - digital in
     - Replica precharge, chop and input window, from notch_cal
   * - strobe
     - digital in
     - Comparator strobe, from notch_cal
   * - cmp
     - digital out
     - Comparator decision, latched to a full rail

The controller notch_cal has the pins in the next table. The mode inputs track_en and ovr_en
pass a two-stage synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Pin
     - Direction
     - Width
     - Description
   * - clk
     - in
     - 1
     - 20 MHz clock, which sets the notch frequency
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low; start-up calibration begins when it is released
   * - cmp
     - in
     - 1
     - Comparator decision
   * - track_en
     - in
     - 1
     - Background tracking after start-up while high
   * - ovr_en
     - in
     - 1
     - Manual code while high; tracking resumes from that code when it falls
   * - ovr_code
     - in
     - 6
     - Manual core code, stable before ovr_en rises and until it falls
   * - core_code
     - out
     - 6
     - Code of the C1 and C2 arrays
   * - rep_code
     - out
     - 6
     - Code of the replica arrays (SAR trials, then the core code and the code above)
   * - rep_rst, chop, inen, strobe
     - out
     - 1 each
     - Replica and comparator sequence, each a registered output
   * - done
     - out
     - 1
     - Asserted once the start-up calibration has loaded the core

4. Operating conditions
=======================

The characteristics in section 5 hold under the conditions below. They were simulated at
exactly the typical clock frequency, reference current, source and load.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - −40
     - 27
     - 85
     - °C
   * - Clock frequency, clk
     -
     - 20
     -
     - MHz
   * - Clock and reset edges
     -
     - 100
     -
     - ps
   * - Reference current into iref
     -
     - 10
     -
     - µA
   * - Source resistance, differential (25 Ω a leg)
     -
     - 50
     -
     - Ω
   * - ADC load on each output
     -
     - 200
     -
     - fF
   * - Input level for the distortion figure, 1 MHz
     -
     - 150
     -
     - mVppd
   * - Interferer at 10 MHz, at the input
     -
     -
     - 150
     - mVppd

The rejection rows (depth and rej_10m) are small-signal figures. The notch moves with the level
of the interferer, and one of 600 mVppd is rejected by less than 30 dB at the fast corner.

The sign-off corners are tt (1.8 V, 27 °C), slow (ss, 1.62 V, −40 °C, high resistors and
capacitors) and fast (ff, 1.98 V, 85 °C, low resistors and capacitors). Mismatch is a set of 40
fixed-seed samples at tt and 1.62 V, and each sample calibrates with its own draw before its AC
analysis.

5. Electrical characteristics
=============================

Each row gives the least and the greatest figure over the corners, or over the samples of a
mismatch row, with the place where each fell. The typical figure is the one at tt, and for a
mismatch row it is the mean of the samples at tt. The view column says what was simulated.
Extracted means that the resonator core is simulated from its extracted layout and every other
cell from its schematic. Schematic means that the bench holds no core, RTL is the controller
alone in Icarus, and model is the real-number model. The tables are generated from the runs
named in the run column, and a row with no figure is written as pending with its reason.

.. generated runs begin: made by doc/plots.py (make plots), do not edit

The runs that the tables name are listed below. Both are the whole sign-off that ``make test`` runs in CI (``bash .ci/run``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 12 14

   * - Run
     - Command
     - Commit
     - Date
     - Verdict
   * - S1
     - ``signoff run signoff/notch.toml``
     - 21cdd98
     - 2026-12-24
     - SIGNOFF PASS
   * - S2
     - ``signoff run signoff/core.toml``
     - 21cdd98
     - 2026-12-24
     - SIGNOFF PASS

.. generated runs end

.. generated characteristics begin: made by doc/plots.py (make plots), do not edit

5.1 Binding rows
----------------

The binding rows of the specification are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 9 13 8 13 5 7 6 9

   * - Parameter
     - Limit
     - Min (where)
     - Typ
     - Max (where)
     - Unit
     - View
     - Run
     - Status
   * - Calibrated notch frequency, tt alone (``function_tt``)
     - 9.5 to 10.5
     - 9.946 (tt)
     - 9.946
     - 9.946 (tt)
     - MHz
     - extracted
     - S1
     - met
   * - Notch depth below the 1 MHz gain (``depth``)
     - ≥ 30
     - 43.21 (slow)
     - 53.58
     - 55.57 (fast)
     - dB
     - extracted
     - S1
     - met
   * - Notch depth, mismatch set at 1.62 V (``depth_mm``)
     - ≥ 30
     - 48.63 (tt, 1.62 V, sample 25)
     - 51.93 (tt mean)
     - 58.98 (tt, 1.62 V, sample 16)
     - dB
     - extracted
     - S1
     - met
   * - Calibrated notch frequency (``fnotch``)
     - 9.5 to 10.5
     - 9.871 (slow)
     - 9.946
     - 10.02 (fast)
     - MHz
     - extracted
     - S1
     - met
   * - Calibrated notch frequency, mismatch set at 1.62 V (``fnotch_mm``)
     - 9.5 to 10.5
     - 9.755 (tt, 1.62 V, sample 15)
     - 9.978 (tt mean)
     - 10.11 (tt, 1.62 V, sample 2)
     - MHz
     - extracted
     - S1
     - met
   * - Passband gain at 1 MHz (``gain_1m``)
     - −1.5 to 1.5
     - −0.3206 (slow)
     - −0.1927
     - −0.1753 (fast)
     - dB
     - extracted
     - S1
     - met
   * - Passband gain at 50 MHz (``gain_50m``)
     - −1.5 to 1.5
     - −0.2736 (slow)
     - −0.02181
     - 0.08618 (fast)
     - dB
     - extracted
     - S1
     - met
   * - Calibration time, rst_n released to done (``cal_cycles``)
     - ≤ 100
     - 57 (every corner)
     - 57
     - 57 (every corner)
     - cycles
     - extracted
     - S1
     - met
   * - Third harmonic, 150 mVppd at 1 MHz (``hd3``)
     - ≤ −40
     - −74.54 (slow)
     - −68.35
     - −67.62 (fast)
     - dBc
     - extracted
     - S1
     - met
   * - Common-mode loop phase margin, each node and the replica, codes 0 and 24 (``cmfb_pm``)
     - ≥ 50
     - 87.97 (slow, node1 code24)
     - 
     - 112.5 (slow, node3 code24)
     - °
     - schematic
     - S1
     - met
   * - Start-up levels not settled at the first fall of rep_rst (``startup``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - nodes
     - extracted
     - S1
     - met
   * - Supply power, clock running (``power``)
     - ≤ 2.5
     - 1.982 (tt)
     - 1.982
     - 1.982 (tt)
     - mW
     - extracted
     - S1
     - met
   * - Model notch frequency against the transistors, same code (``model_fnotch``)
     - ≤ 2
     - 0.01611 (fast)
     - 0.01876
     - 0.03424 (slow)
     - %
     - model
     - S1
     - met
   * - Controller bench failures around the model (``logic_bench``)
     - ≤ 0
     - 0 (Icarus)
     - 0
     - 0 (Icarus)
     - failures
     - RTL and model
     - S1
     - met
   * - Controller outputs unknown after reset (``logic_reset``)
     - ≤ 0
     - 0 (Icarus)
     - 0
     - 0 (Icarus)
     - outputs
     - RTL
     - S1
     - met
   * - Routed controller, DRC and antenna violations (``flow_violations``)
     - ≤ 0
     - 0 (routed block)
     - 0
     - 0 (routed block)
     - violations
     - routed
     - S1
     - met
   * - Routed controller, worst setup slack, slow and fast, 5 % derate (``flow_setup``)
     - ≥ 0
     - 33.72 (slow)
     - 33.72
     - 33.72 (slow)
     - ns
     - routed
     - S1
     - met
   * - Routed controller, worst hold slack, slow and fast, 5 % derate (``flow_hold``)
     - ≥ 0
     - 0.138 (fast)
     - 0.138
     - 0.138 (fast)
     - ns
     - routed
     - S1
     - met

5.2 Stretch and information rows
--------------------------------

The stretch rows of the specification and the rows given as information gate nothing, and are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 9 13 8 13 5 7 6 9

   * - Parameter
     - Limit
     - Min (where)
     - Typ
     - Max (where)
     - Unit
     - View
     - Run
     - Status
   * - Notch depth below the 1 MHz gain, 40 dB aim (``depth40``)
     - ≥ 40
     - 43.21 (slow)
     - 53.58
     - 55.57 (fast)
     - dB
     - extracted
     - S1
     - met (stretch)
   * - Calibrated notch frequency at 1.55 V (``fnotch_155``)
     - 9.5 to 10.5
     - 9.744 (slow, 1.55 V)
     - 10.04
     - 10.04 (tt, 1.55 V)
     - MHz
     - extracted
     - S1
     - met (stretch)
   * - Notch frequency at the mid code, before calibration (``f_precal``)
     - none
     - 7.696 (slow)
     - 8.773
     - 10.39 (fast)
     - MHz
     - extracted
     - S1
     - information
   * - Input-referred noise, 1 to 50 MHz, estimate from .noise (``noise``)
     - none
     - 434.5 (slow)
     - 470.4
     - 477.4 (fast)
     - µVrms
     - extracted
     - S1
     - information
   * - Area of the drawn core (``area``)
     - none
     - 101,901 (drawn core)
     - 
     - 101,901 (drawn core)
     - µm²
     - layout
     - S1
     - information

5.3 Project rows
----------------

The project holds its own rows on tracking, the replica and the controller sequence, as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 30 9 13 8 13 5 7 6 9

   * - Parameter
     - Limit
     - Min (where)
     - Typ
     - Max (where)
     - Unit
     - View
     - Run
     - Status
   * - Tracking walk errors, from 4 units off each way (``track_walk``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - steps
     - extracted
     - S1
     - met
   * - Core steps at constant temperature, tracking on (``track_hold``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - steps
     - extracted
     - S1
     - met
   * - Notch frequency after the die cools to −40 °C, tracking on (``drift_cold``)
     - 9.5 to 10.5
     - 9.871 (slow)
     - 9.941
     - 10.09 (fast)
     - MHz
     - extracted
     - S1
     - met
   * - Notch frequency after the die warms to 85 °C, tracking on (``drift_hot``)
     - 9.5 to 10.5
     - 9.941 (slow)
     - 9.974
     - 10.02 (fast)
     - MHz
     - extracted
     - S1
     - met
   * - Walk errors after the die cools to −40 °C (``drift_cold_walk``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - steps
     - extracted
     - S1
     - met
   * - Walk errors after the die warms to 85 °C (``drift_hot_walk``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - steps
     - extracted
     - S1
     - met
   * - Largest output spur of tracking, no input, against 75 mV peak (``cal_spur``)
     - ≤ −60
     - −86.86 (tt, sample 1)
     - −85.77 (tt mean)
     - −63.38 (fast, sample 1)
     - dBc
     - extracted
     - S1
     - met
   * - Rejection at 10.000 MHz below the 1 MHz gain (``rej_10m``)
     - ≥ 30
     - 35.07 (slow)
     - 42.84
     - 50.8 (fast)
     - dB
     - extracted
     - S1
     - met (stretch)
   * - Gm compression of one unit at the ladder's Vin (``gm_compression``)
     - ≤ 0.2
     - 0.05187 (slow)
     - 0.12
     - 0.1887 (fast)
     - %
     - schematic
     - S1
     - met
   * - Replica node capacitance against the core nodes (``node_match``)
     - ≤ 10
     - 3.995 (fast)
     - 4.248
     - 4.36 (slow)
     - fF
     - extracted
     - S1
     - met
   * - Replica residue of a 5 mV gm offset, share of Vth (``chop_residue``)
     - ≤ 0.25
     - 0.001756 (tt)
     - 0.001756
     - 0.0893 (fast)
     - %
     - schematic
     - S1
     - met
   * - Controller sequence errors against a scripted comparator (``cal_sequence``)
     - ≤ 0
     - 0 (Icarus)
     - 0
     - 0 (Icarus)
     - edges
     - RTL
     - S1
     - met
   * - Nodes over 50 mV off vcm at the DC operating point (``startup_dc``)
     - ≤ 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - nodes
     - extracted
     - S1
     - met
   * - Notch frequency of the model after calibration (``model_cal_fnotch``)
     - 9.5 to 10.5
     - 9.872 (slow)
     - 10.09
     - 10.11 (fast)
     - MHz
     - model
     - S1
     - met

5.4 Drawn core
--------------

The drawn core has its own configuration, whose row is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 9 13 8 13 5 7 6 9

   * - Parameter
     - Limit
     - Min (where)
     - Typ
     - Max (where)
     - Unit
     - View
     - Run
     - Status
   * - Resonance of the core alone at code 24 (``f0``)
     - 9.5 to 10.5
     - 9.984 (tt)
     - 9.984
     - 9.984 (tt)
     - MHz
     - extracted
     - S2
     - met

.. generated characteristics end

6. Calibration and tracking
===========================

6.1 Start-up calibration
------------------------

The controller waits 32 cycles after the release of rst_n, so that the bias and every
common-mode loop settle at the slow corner, and then resolves the six bits from the MSB down.
The core code is 32 (mid code) until the calibration loads it. Each bit takes four clock cycles,
as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Edge
     - Action
   * - e0
     - rep_rst falls and inen rises. The replica, precharged to a differential −Vth at the trial
       code, integrates +Vin.
   * - e1
     - chop rises. The replica's input and output connections are exchanged, so its own offset
       integrates to zero while the signal keeps its sign.
   * - e2
     - inen falls and strobe rises. The comparator reads the sign of the replica voltage at the
       end of the two-period window.
   * - e3
     - strobe and chop fall, rep_rst rises, and the decision is registered. A ramp that crossed
       zero means that the array is too small, so the bit is kept.

At the code found, 2 Gm Vin T / C equals Vth with T = 100 ns, which puts w0 T at 2π, so the
notch lands at half the clock frequency. Vth/Vin is 44.167/7 from one res_high_po ladder, which
is 2π with the term for the replica's output conductance included. The core arrays carry half a
unit more fixed capacitance than the replica, which turns the SAR's truncation into rounding.
done is asserted when bit 0 is registered, and the core takes the code on the same edge. The
whole calibration takes 57 cycles (2.85 µs) from the release of rst_n at every corner (row
cal_cycles, run S1).

6.2 Tracking
------------

While track_en is high after start-up, the replica is measured in the background with the same
four-cycle sequence, alternately at the core code and at the code above. The core steps by one
unit when both decisions of a pair point the same way and holds when they differ. The dead band
is that one code and no more, and device noise enters each decision. A die whose replica
crossing lies close to a code edge therefore steps back and forth between the two adjacent
codes even at constant temperature, and each step switches the core arrays. The first decision
after any change of the core code is void, because the switching of the core arrays disturbs
the replica for longer than one reset cycle. One step therefore takes 12 cycles (600 ns), and
a walk of 8 codes takes 4.8 µs. The replica reaches the filter only through the shared bias,
reference and supply, and the output spur that tracking makes is held by the row cal_spur.

6.3 Modes
---------

The controller has the modes listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Mode
     - Inputs
     - Behaviour
   * - Start-up
     - rst_n released, ovr_en low
     - 32 cycles of wait, then six SAR bits of four cycles each. core_code is 32 until done is
       asserted.
   * - Tracking
     - done high, track_en high, ovr_en low
     - The replica runs at the core code and the code above. The core steps by at most one
       unit every 12 cycles. At constant temperature it holds its code, unless the replica
       crossing lies close to a code edge, where noise steps it between the two adjacent codes.
   * - Hold
     - done high, track_en low, ovr_en low
     - The core keeps its code, and the replica stays in precharge with no strobe. The notch
       does not follow the die temperature, so a die calibrated at 27 °C and then held falls
       below 30 dB of rejection at 85 °C and at −40 °C.
   * - Manual code
     - ovr_en high
     - core_code follows ovr_code within three cycles of ovr_en rising, and every tracking
       decision is void. When ovr_en falls with track_en high, tracking walks on from ovr_code.

The manual code has priority at any time. If ovr_en is high when the start-up SAR ends, the
core keeps ovr_code and the SAR's result is not loaded.

7. Typical characteristics
==========================

Every plot below, except the core layout, is drawn by ``make plots`` (doc/plots.py) from the
files that the runs wrote. The run is named in each caption.

.. figure:: response.png
   :width: 90%

   Figure 1. Calibrated magnitude response at tt, slow and fast, extracted core, over the full
   band and near the notch. Run S1, notch bench (notch/CORNER/ac_found.txt).

.. figure:: mismatch.png
   :width: 90%

   Figure 2. Calibrated notch frequency over the 40 mismatch samples at tt and 1.62 V, with the
   three corners marked, and the depth of each sample against its notch frequency, extracted
   core. Run S1, rows fnotch_mm, depth_mm and fnotch (spec/values.csv).

.. figure:: calibration.png
   :width: 90%

   Figure 3. Start-up calibration at tt, extracted core. The replica ramps from −Vth in each
   window and is read at the strobe. The trial code settles bit by bit, and the core takes the
   result when done is asserted. The first tracking measurements follow. Run P1 (section 9).

.. figure:: drift.png
   :width: 90%

   Figure 4. Tracking after the die temperature steps, extracted core. Each corner calibrates at
   its own temperature, and a second transient at −40 °C or 85 °C holds the code that was
   found through the manual code, then releases it and lets tracking walk the core. A corner
   already at that temperature has no walk. Run S1, drift_cold and drift_hot benches
   (walk.txt).

.. generated model-ramp begin: made by doc/plots.py (make plots), do not edit

.. figure:: tracking_model.png
   :width: 90%

   Figure 5. Die temperature, core code and notch error of the model through a ramp from −40 to 85 °C and back, parameters from block runs at −40, 27 and 85 °C. Run M1 (section 9), drawn by ``make plots``.

.. generated model-ramp end

.. figure:: core_layout.png
   :width: 70%

   Figure 6. Layout of the resonator core (g12, g21, C1p, C1n, C2p, C2n, their switches and the
   comparator dummies), 101,901 µm² with p and n halves mirrored about the vertical axis. Drawn
   by layout/core.tcl and pictured by ``make layout-png``, not by ``make plots``.

.. generated routed begin: made by doc/plots.py (make plots), do not edit

.. figure:: notch_cal_routed.png
   :width: 90%

   Figure 7. Routed notch_cal on sky130_fd_sc_hd, pictured by ``make flow-png`` from the GDS of the flow, not by ``make plots``.

.. generated routed end

8. Integration notes
====================

8.1 Reference current
---------------------

A current of 10 µA must flow into iref from a source fed by vdd. The notch frequency does not
rest on its value, because the calibration takes out any change of Gm, but the depth, the gains,
the distortion and the power were simulated only at 10 µA. The bias cell holds the pin below the
supply while vcm is still low, so the pin does not charge above vdd.

8.2 Clock
---------

The notch frequency is half the clock frequency, so an error of the clock appears one for one
in the notch. Every window edge is a registered output of notch_cal with identical drivers, and
the window is two whole periods from rising edge to rising edge, so the duty cycle does not
matter. The clock must run during start-up and, for tracking, afterwards.

8.3 ADC load
------------

The ADC's sampling network is part of C3 at node 3. Every figure in this datasheet was taken
with 200 fF on each output. A larger load leaves the notch where it is but moves the node-3 pole
down, and the 50 MHz gain falls with it. No other load was simulated.

8.4 Supply
----------

The controller runs on the same vdd as the filter. The rows hold from 1.62 to 1.98 V, and the
calibrated notch frequency was also taken at 1.55 V (row fnotch_155, stretch). Activity of the
replica and the controller reaches the filter only through the shared supply, bias and
reference, and the output spur that it makes is held by the row cal_spur.

8.5 Start-up
------------

The benches ramp the supply from 0 V in 1 µs with the clock running and release rst_n 50 ns
after the ramp. iref must be present by then. The 32-cycle wait covers the settling of the bias
and the common-mode loops at the slow corner, and the output is calibrated once done is
asserted. Until then the core holds the mid code, where the notch lies between about 7.7 and
10.4 MHz over the corners (row f_precal, run S1). track_en may be high from reset, because tracking
starts only after done.

9. Verification summary
=======================

The sign-off runs, S1 and S2 in section 5, simulate every row at the three corners and the
mismatch rows at 40 samples, with the resonator core extracted.

.. generated checks begin: made by doc/plots.py (make plots), do not edit

The checks of the two sign-off runs ended as the next table shows. Checks that had nothing to judge are left out.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Configuration
     - Check
     - Status
     - Result
   * - notch
     - lock
     - pass
     - 0 of 1 locked files are missing or changed; 0 locked limits files of this name are not included
   * - notch
     - spec
     - pass
     - 31 of 31 items passed, 0 failed on the pending list
   * - notch
     - faults
     - pass
     - sar_last_decision_wrong_bit: caught by spec:logic_bench; replica_arrays_default_fixed: caught by spec:model_cal_fnotch; cmfb1_drains_swapped: caught by spec:startup
   * - core
     - lock
     - pass
     - 0 of 1 locked files are missing or changed
   * - core
     - drc
     - pass
     - no violation
   * - core
     - lvs
     - pass
     - 374 devices and 17 ports match
   * - core
     - pex
     - pass
     - 3756 fF and 0 resistors of wiring
   * - core
     - spec
     - pass
     - 2 of 2 items passed, 0 failed on the pending list
   * - core
     - faults
     - pass
     - core_switches_exchanged: caught by lvs:core

.. generated checks end

The other runs behind this datasheet are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Run
     - Command
     - What it gives
   * - P1
     - ``make plots``, which runs ``signoff sim plots/notch.toml calwave --corner tt
       --samples 0``
     - Figure 3, the calibration waveform at tt with the extracted core
   * - X1
     - ``make crossings``
     - The notch, hd3, cmfb and startup benches at six crossing corners, recorded in Crossing
       runs (every row met, notch at 9.84 to 10.11 MHz), run at commit 5b616e8, before the
       replica's array wiring (failure note F23) and the node map (failure note F13)
   * - M1
     - ``make model-records``, which runs ``signoff sim signoff/notch.toml model --corner tt
       --at temp=-40,27,85 --samples 0``
     - Figure 5 and the model's records over the tuning range and through a temperature ramp,
       recorded in Real-number model of the notch filter, sections 4 and 5 (2026-12-24)
   * - L1
     - ``make flow-png``
     - Figure 7, from the GDS of the flow that ``make flow`` runs

The following was not run:

* mismatch samples at the slow and fast corners
* the crossing corners since commit 5b616e8, and the track, drift, spur, noise and power
  benches at the crossing corners at all
* an extracted run of the replica, the comparator, the bias cell or the controller, none of
  which is drawn (the replica's node wiring and its arrays' bottom-plate wiring are estimates
  that stand for a copy of the core's)
* LVS of the routed controller, because the flow's own LVS step fails as installed
* a new measurement of the replica's memory of its last codes (failure note F20), so the margin
  of a core code next to the threshold is not known
* the tracking and drift benches at reltol 1e-4 at slow and fast (they run at 1e-3, compared
  with 1e-4 at tt only)
* the model bench at the crossing corners or with mismatch, a comparison of the model's depth,
  gains or distortion with the transistors, and the model's tuning-range record with the slow
  or fast parameter sets
* any tolerance of the clock frequency, the reference current, the source or the ADC load
* a periodic noise analysis, which ngspice lacks (the noise row is an estimate from .noise at
  the nominal code)

The benches start the DC operating point of the whole filter from a map of node levels, because
ngspice's gmin and source stepping lose it at 1.62 V (failure note F13). In run S1 every corner
run converged by Newton from the map, while 17 of the 40 mismatch samples of the notch bench
and both seeded spur samples at slow converged only through the transient fallback of ngspice,
which is on the pending list. The model's calibration over the tuning range (run M1) finds the
code within one of the rounding code with no comparator offset, and two below it at 6 of 201
points with an offset of +2 mV (failure note F23). The view column of section 5 is read from
the netlist that each run simulated, because the sign-off table labels the figures of the IP's
benches as schematic, including those of benches that hold the extracted core.

.. generated pending begin: made by doc/plots.py (make plots), do not edit

The pending list (signoff/pending) holds the items below, each still run and printed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - ``dc_convergence``
     - with the core extracted, signoff notes that an operating point of the notch and spur benches converged only through ngspice's transient fallback: in 17 of the 40 mismatch samples of the notch bench (tt, 1.62 V) and in both seeded spur samples at slow, whole CI run of commit 21cdd98; every corner run without mismatch converges by Newton from the node map; out of reach after three recorded attempts (failure note F13)

.. generated pending end
