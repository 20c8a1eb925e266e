# Design failures

Each entry is a failure met while designing the notch filter IP: what was seen, its cause and
the fix. Figures name the run that made them; all are schematic simulations with `signoff sim`
(no mismatch, `--samples 0`) unless an entry says otherwise. Rows of the specification that stay
unmet carry their attempts here, numbered.

## Calibration and replica

### F1. Replica node lighter than the core nodes (row node_match)
- Seen: nodecap bench at tt, fixed part of the replica arrays 38.8 units: core node 1 2170 fF,
  node 2 2015 fF, replica node 1952 fF, unit 27.2 fF, so the replica was 125 fF light against
  sqrt(C1 C2) less half a unit.
- Cause: the replica node carries one unit output, one unit input (the live dummy), the
  comparator input pair and its wire; node 1 carries six unit inputs, two unit outputs and two
  CMFB inputs, node 2 one of each. The fixed part had been sized by hand from estimates.
- Fix: the replica's fixed part is trimmed with the nodecap bench. After the precharge switches
  grew (F4), 42.6 units gives the least worst case of the three corners: -6.3 fF at tt, +6.7 fF
  at slow, +1.5 fF at fast (nodecap bench at each corner). F3 re-trims it with the node read
  integrating.
- Open: the trim is in MIM, while most of the difference is gate capacitance, so the match
  moves with the corners. Dummy unit inputs on node 2 and the replica, as the second review
  suggests, would track better; not built.

### F2. Comparator input capacitance with a memory of the last strobe
- Seen: replica with comparator at code 24, tt: the ramp over the 100 ns window was 282 mV
  where 2 Gm Vin T / C gives 289 mV, and the SAR settled on code 19 where the core needs about
  21: notch 10.26 MHz at tt, 10.44 MHz at slow, 10.22 MHz at fast. The same replica with a
  comparator that was never strobed ramped 288 mV.
- Cause: the StrongARM tail node was left floating between strobes. After each decision it sat
  at 0 V and recharged through the input pair for tens of ns, so the large input pair (60 um2 a
  device) stayed in inversion and loaded the replica node with about 50 fF more than the
  steady reset state that the AC analysis and the core dummies show.
- Fix: a reset switch takes the tail to vdd with the drains, and the core dummies hold their
  tail the same way. Strobed and idle comparators then give the same ramp (287.9 and 288.0 mV).

### F3. Replica node read with its window shut, and a ladder ratio fitted to hide it (R3-1)
- Seen: after F1, F2 and F4 the SAR settled high at every corner. With the 44/7 ladder the
  notch was 1.1 to 1.5 % high at tt and fast and 3 % high at slow; with the ladder cut to
  43.5/7 it was 10.14 MHz at tt (code 20), 10.14 MHz at slow and 10.04 MHz at fast (notch
  bench, each corner, stage 1).
- Cause: the nodecap bench read the replica node with inen low, so the replica gm's output,
  its CMFB's sense gates and the output switches, which join the node only while the window is
  open, were not in the reading. The nodecap deck at tt with the stage-1 replica (nfix 42.6,
  20 um precharge pfets) reads 2079 fF with inen low and 2125 fF integrating (inen high, chop
  low, Vin taps shorted), so the replica was 52 fF heavy against sqrt(C1 C2) less half a unit
  while the row read -6 fF. A heavy replica ramps slowly and the SAR stops at a small code. The
  gm's output conductance also leaks the array over the window: the ota_gm bench gives
  A = Gm/g = 357 to 369 over the corners (0.17 to 0.18 uS a side, the same as the nodecap
  bench reads on the replica node), which asks for Vth/Vin 0.43 % above 2 pi. The 43.5/7 ratio
  hid both at one corner.
- Fix: the nodecap bench reads the replica integrating, with its outputs held through 100 kohm
  to a copy of vcm. The 20 um precharge pfets put 23 fF on the replica node at tt and fast but
  12 fF at slow, which spread the match over the corners by 22 fF, so they are halved (10/0.35,
  dummies 5/0.35). nfix is re-trimmed to 41.75 (node_match -6.0 fF at tt, +5.7 fF at slow,
  -0.6 fF at fast; `signoff sim signoff/notch.toml nodecap --corner C --samples 0`,
  runs replica-32, replica-36 and replica-37). The ladder returns to the ratio of
  its equation, 44.167/7 (written once in refgen.spice). The precharge remainder at slow with
  the smaller pfets is -0.56 mV at code 24 (replica bench, run replica-29).
- Result: notch bench, `--samples 0`, schematic: tt code 21, 10.003 MHz, rej_10m 62.2 dB
  (replica-23); slow code 12, 10.137 MHz, 34.8 dB (replica-26); fast code 36, 9.931 MHz,
  40.8 dB (replica-28). Interpolating 1/f between the code found and the mid code, the core's
  10 MHz code is 21.02 at tt, 12.85 at slow and 35.37 at fast, so tt sits at its rounding point
  and slow and fast do not.

### F4. Precharge remainder at slow and low supply
- Seen: at slow and 1.55 V the SAR settled at code 16 (9.84 MHz) while the replica deck put
  the crossing near 13; bit 4 read +2.9 mV where bit 0, one code away, read -15.7 mV.
- Cause: the precharge switches (4/0.5 and 10/0.5 low-threshold) barely conduct at mid-rail at
  slow and 1.55 V. With the ladder taps the array precharged with a 27 ns time constant, and
  the 85 ns of precharge left 11.6 mV of the previous bit in the next one (5.3 mV at 1.62 V).
- Fix: 8/0.35 and 20/0.35 switches, half-size dummies to match. At slow and 1.55 V the code is
  now 13 (10.30 MHz), against 11 to 12 at 1.62 V. F3 later halves the pfets to 10/0.35.

### F5. nodecap bench read nonsense at slow
- Seen: unit capacitance of -602 fF and node 1 at 3088 fF at slow.
- Cause: the operating point does not converge at slow and ngspice falls back to a
  pseudo-transient one; the 1 F AC shorts and 1 MH DC holds of the bench froze the nodes there.
- Fix: the other nodes are shorted differentially (1 mohm from p to n, which leaves the balanced
  operating point alone) and the replica outputs are held by 100 kohm resistors, which change
  only the real part of the admittance. tt readings were unchanged to 0.1 fF.

### F6. Code frozen after start-up against temperature (rows drift_cold and drift_hot)
- Seen: notch bench, calibrated at each corner's temperature, then AC at -40 C and 85 C with the
  code held. `signoff run signoff/notch.toml` of 2026-12-24 (schematic): cooled to -40 C, 10.77
  MHz at tt and 11.31 MHz at fast (limit 10.5); warmed to 85 C, 9.58 MHz at tt and 8.91 MHz at
  slow (limit 9.5).
- Cause: Gm follows 1/(1/gm + R) with a fixed tail current, so it falls as the die warms, and
  the MIM arrays do not move; a code taken once cannot follow.
- Fix: the core takes its code from its own register in notch_cal. After start-up the replica
  keeps running while track_en is high, and the core steps by one unit when the decisions at
  the core code and at the code above agree. The drift rows now come from the track bench,
  which calibrates at the corner's temperature, moves the die to -40 C and 85 C and lets the
  core walk from the code it held. Cooled: 10.07 MHz at tt (code 20 to 25) and 10.09 MHz at
  fast (35 to 46). Warmed: 10.14 MHz at tt (20 to 16) and 10.23 MHz at slow (12 to 4). Runs:
  `signoff sim signoff/notch.toml track --corner tt --samples 0` and the same at fast and slow,
  schematic.

### F20. Core leaving its code while tracking (row track_walk)
- Seen: track bench at fast (`signoff sim signoff/notch.toml track --corner fast --samples 0`,
  schematic), die cooled to -40 C, every decision counted. The core walked from
  35 to 47, then went to 46 and back to 47 every pair. In a run held at 47 by the manual code
  and then released, the replica read -0.9 mV at code 47 and -4.0 mV at code 48 before the
  strobe, the decisions were 1 and 0 every pair, and the core stayed at 47 for 5 us.
- Cause: code 47 read 0 only in the measurement right after the core had stepped up to it, one
  reset cycle after the core arrays switched. The switching disturbs the replica for longer than
  that cycle.
- Fix: the first decision after any change of the core code (a step, the start-up load or a
  manual code) is void, so a step takes 12 cycles in place of 8. The toggling stopped. The
  same run then reached 47, held it for 1.4 us and stepped back to 46 at the end of the run,
  so the core code still moves after a long walk (track_walk 2 steps at fast, 0 at tt and
  slow).
- Second look: a run of the same walk that saved the replica at each strobe. The reading at
  code 47 was -0.46 mV after a measurement at 47 and -0.90 and then -1.30 mV after
  measurements at 48, and at 48 it went from -3.55 to -4.38 mV, while Vin, Vth, vcm and the
  bias lines held within 30 uV. The replica remembers the codes of its last measurements by
  about 0.8 mV (a quarter of a unit), as in F4, and code 47 lies closer than that to the
  threshold, so the sequence decides whether the core rests at 46 or 47. That run happened to
  stay at 47.
- Outcome: with the core extracted and the replica trimmed to it (F19) the same walk, now in
  the drift_cold bench, went from 35 to 46 at fast with no bad step and held (`signoff sim
  signoff/notch.toml drift_cold --corner fast --samples 0`), and the walks of the track bench
  kept every step at tt, slow and fast. The row is met. The replica's memory of its last codes
  is still there and was not measured again, so the margin of a code next to the threshold is
  not known.

### F14. Unit compression over its limit at the ladder's Vin at fast (row gm_compression)
- Seen: with the ota_gm bench reading compression at the Vin that the ladder gives at each
  corner, fast read 0.201 % (limit 0.2) at Vin = 52.5 mV; tt read 0.128 % at 47.7 mV.
- Cause: Vth, and Vin with it, is a fixed share of vdd, so Vin is 10 % larger at 1.98 V than at
  1.8 V, and compression grows with the square of Vin.
- Fix: the ladder's end resistors go from 28.45 to 29.6 um, which lowers Vth to 292 mV at tt
  and leaves Vth/Vin alone. Vin is 46.2 mV at tt, 41.7 mV at slow and 50.8 mV at fast, and
  compression 0.120 %, 0.052 % and 0.189 % (ota_gm bench, runs replica-20, replica-31 and
  replica-19).

### F15. Calibrated notch spread over the corners (aim of 1 % and 35 dB at 10 MHz)
- Seen: after F3 the code sits at its rounding point at tt but not at slow or fast: 10.137 MHz
  and rej_10m 34.8 dB at slow, 9.931 MHz and 40.8 dB at fast (notch bench, runs replica-26 and
  replica-28). The replica bench puts the replica's crossing at code 21.70 at tt, 12.59 at slow
  and 36.43 at fast (runs replica-35, replica-29 and replica-30), against 21.52, 13.35 and 35.87
  for rounding onto the core's 10 MHz code.
- Cause, as far as simulated: the replica's ramp at code 24 against the output-conductance
  equation with T = 100 ns and the node capacitance of the nodecap bench is 0.75 % long at tt,
  0.55 % long at fast and 1.0 % short at slow. Two replica effects that the core does not have
  were measured at tt and slow with copies of the replica deck. The gm input, integrated over
  the window, gives 99.33 ns at tt and 99.11 ns at slow, because the input settles through its
  switches at the chop. At the chop the gm output nodes are swapped between the array sides, and
  their charge steps the array toward zero: with Vin shorted the step was 3.9 % of the array
  voltage at tt and 3.3 % at slow, about 2 % of Vth at the crossing code. Together these move
  slow against tt by about 0.5 %, so about 1.2 % of the spread is still unexplained.
- Over the mismatch set (notch bench at tt and 1.62 V, 40 samples, run replica-34) the notch is
  9.84 to 10.24 MHz with a mean of 9.996 MHz and a sigma of 0.084 MHz (0.84 %), and rej_10m is
  30.5 dB at worst (sample 14, code 21, 10.236 MHz); four samples keep less than 35 dB. The
  rounding alone gives about 0.4 % sigma, so the random replica-to-core error is near 0.75 %
  sigma, more than twice the 1 % at 3 sigma of the budget.
- Later: with the core extracted and the replica trimmed to it (F19) the corners land at 9.946,
  10.025 and 10.018 MHz, within 0.6 % (notch bench, `--samples 0`, extracted core), and the
  crossing runs at 9.84 to 10.11 MHz (Crossing runs, section 2). Over the 40 samples at tt and
  1.62 V the notch is 9.755 to 10.074 MHz, with a mean of 9.904 MHz and a sigma of 0.077 MHz
  (0.78 %), and rej_10m is 30.0 dB at worst (sample 15), so the aim of 35 dB at every sample
  is not met (whole run of CI, 2026-12-24, extracted core). The mean sits 1 % low at 1.62 V,
  where the nominal corner at 1.8 V lands 0.5 % low.
- Fix: none yet. Lowering the gm output node capacitance, or taking the swap's charge out, would
  shrink the largest systematic term; the node match and the ladder were left at their own
  equations. The random part needs its own budget check (replica-to-core Gm and comparator
  offset, sample by sample).

### F19. Replica trimmed to the schematic core, run against the extracted core
- Seen: nodecap bench with the extracted core and the replica as trimmed to the schematic (fixed
  part 41.75 units, 20 fF of estimated wiring a node): node_match -8.0 fF at tt, -35.2 fF at slow
  and +34.1 fF at fast (`signoff sim signoff/notch.toml nodecap --corner tt,slow,fast
  --samples 0`, extracted core).
- Cause: the drawn core carries about 320 fF of wiring a node, which keeps its value at every
  cap corner, and only 30 MIM units of fixed part. The replica stood in for that wiring with
  about twelve more MIM units, which grow and shrink by 11.5 % at the cap corners.
- Fix: the replica's fixed part is 31.66 units and its estimated node wiring 295.5 fF, the pair
  with the least worst case over the three corners. The same command then gives -4.3, +4.4 and
  +4.2 fF, and the notch bench at tt, slow and fast lands at 9.946, 10.025 and 10.018 MHz with
  rej_10m of 42.8, 42.4 and 50.8 dB (`signoff sim signoff/notch.toml notch --corner
  tt,slow,fast --samples 0`, extracted core). The wiring estimate stands until the replica is
  drawn.
- Later: F23 moves the bottom-plate part of the estimate into the replica arrays and trims both
  again (31.10 units, 172.2 fF).

### F23. Replica match that moves with the code (found by the model)
- Seen: the model's calibration over the tuning range (Real-number model of the notch filter, section 4, tt, no
  comparator offset, `build/model-records-1`) found the code one short of the rounding code at
  60 of 201 points and two short at 6, which all lie below code 6. In the model's parameters
  from the tt block runs (`build/model-9`), sqrt(C1 C2) less half a unit minus the replica node
  was -49.5 fF at code 0, -33.3 fF at code 4, -3.9 fF at code 24, +15.7 fF at code 42 and
  -22.0 fF at code 63.
- Cause: in the drawn core the bottom plates of a bit that is off couple to the bottom plates of
  the bits that are on (15.6 fF between bits 4 and 5 of one side) and to ground (68 fF on bit
  5 with its switch junction), and the top-plate straps add 1.9 fF a unit between the node and
  each bottom plate. The replica arrays are schematic and carried only the switch junction at
  their bottom plates, so the replica copied the core's node at the code where it was trimmed
  (24, row node_match) and not at the others.
- Attempt 1 (fix): each replica array carries `spice/array_wiring.spice`, a copy of one drawn
  array's bottom-plate wiring read from the extracted core of `build/nodecap-f23-base-tt`
  (2026-12-24). It holds the six top-plate straps (2.0 to 59.8 fF, 120 fF in all), the six
  wires to ground (4.1 to 52.9 fF) and the fifteen couplings between bottom plates (up to
  24.4 fF, bits 3 and 4). The four core arrays agree to 0.01 fF. cap_array is shared by the
  core schematic and its layout and stays as it is, so the wiring reaches the replica's bottom
  plates by their names inside each instance (xcp.bot0). The model reads the replica map from
  cap_array and array_wiring together. With the wiring in, the replica read 139 fF heavy at
  code 24, and the trim was done again, to a fixed part of 31.10 units (was 31.66) and node
  wiring of 172.2 fF (was 295.5 fF). node_match then reads -4.2 fF at tt, +4.3 fF at slow and
  +4.0 fF at fast (`signoff sim signoff/notch.toml nodecap --corner tt,slow,fast --samples 0`,
  `build/nodecap-f23`, against -4.3, +4.4 and +4.2 fF before).
- Result: the model bench at tt (`build/model-f23`) reads the match at -4.5, -3.9, -3.6 and
  -3.4 fF at codes 0, 21, 42 and 63, and the map holds it within -4.5 to -3.4 fF at every code
  (+4.2 to +5.2 fF at slow and +3.6 to +4.9 fF at fast, `build/model-f23-slow` and
  `build/model-f23-fast`). The tuning-range record (`make model-records
  MODEL_RECORDS=build/model-records-f23`) finds the code at most one from the rounding code with
  no offset (54 points at -1, none at -2) and with -2 mV (49 points at +1). The notch bench
  (`signoff sim signoff/notch.toml notch --corner C --samples 0`, `build/notch-f23-C`, extracted
  core) gives the results in the table below, each before and then after. The figures before
  come from runs of the previous commit (`build/notch-f23-base-tt`, `build/notch-f23-base-slow`,
  and for fast `build/base-src/build/notch-base-fast` in a copy of that commit).

  | Corner | Code | fnotch (MHz) | Depth (dB) | rej_10m (dB) |
  |---|---|---|---|---|
  | tt | 21, then 21 | 9.946, then 9.946 | 53.6, then 53.6 | 42.8, then 42.8 |
  | slow | 13, then 14 | 10.025, then 9.871 | 43.2, then 43.2 | 42.4, then 35.1 |
  | fast | 35, then 35 | 10.018, then 10.018 | 55.6, then 55.6 | 50.8, then 50.8 |

  Slow moved up one code, away from its rounding code of 13. Near codes 12 to 15 the old
  replica read 1 to 7 fF heavy at slow, and it now reads 4.6 fF light (model parameters of
  `build/base-src/build/model-base-slow`, a copy of the previous commit, and of
  `build/model-f23-slow`). That moved the last decision of the SAR. The model at slow finds
  code 14 before and after.
- Left open: with +2 mV of comparator offset the record still finds the code two short at 6
  points, at codes 41 to 56. The code lies below the continuous code by 0.23 LSB on average at
  codes under 10 and by 0.40 LSB above code 50, and a fixed offset costs more LSB at high codes,
  where the unit is a smaller share of the node. The same record with the replica's fixed part
  lightened by 3.9 fF in the three parameter files, which puts the match within 0.6 fF at every
  code, still finds one point two short (`python3 -m meas.records build/diag-f23/light`), so
  this bias is not the node match. Its source is not found (F15 lists the replica's other
  terms).

### F34. Model replica ramp off by the chop (row ramp_match)
- Seen: the model's replica ramp over one window at code 24 differed from the transistor
  replica (`benches/model_replica.sp`) by -0.81 % at tt, +0.62 % at slow and -0.54 % at fast
  (Real-number model of the notch filter, section 2, before commit 5142186), and the model
  calibrated one code away from the transistors at tt and at fast.
- Cause: the model integrated 2 Gm Vin / C through the whole window, while the chop at its middle
  swaps the gm side of the output switches between the two array nodes. That side holds the
  voltage of the node it left, so the swap moves charge toward the other node. In the transistor
  waveform at tt the differential node voltage jumped by +4 mV at the chop (from -152 mV) and
  lost about 1 mV to the input swap and the break before make. The AC readings of the replica
  alone give 34.8 fF on the gm side with the window shut and 46.1 fF added to the node by the
  open window, so the switches that are on carry 11.3 fF of channel. A zero-input run showed the
  exchange as 40.5 fF, the gm side with half of that channel.
- Fix: the model carries c_chop (the mean of the two readings) and q_chop (the charge of one
  chop edge with the outputs held), both from `benches/model_replica_node.sp`, and the replica's
  Gm is read in place with its outputs held, where the drop across the output switches (about
  16 mV a side at tt) costs go Vsw of the current (0.09 % at tt, 0.27 % at slow). The ramp then
  agrees within +0.14 % at tt, +0.20 % at slow and +0.20 % at fast, and the model finds the
  transistors' code at every corner (`signoff sim signoff/notch.toml model --corner C --samples
  0 -j 1`, runs `build/model/C`, commit 5142186).

### F35. Model tests that compared capacitances passed whatever the value
- Seen: the cell loads of the model were mutated (the input capacitance of each cell read as
  its output capacitance), and the test of the loads still passed, with 116 fF where 155 fF was
  expected.
- Cause: pytest.approx keeps an absolute margin of 1e-12 beside the relative one, even when rel
  is given, and every capacitance and charge in farads and coulombs lies below it. The array map
  tests in tests/test_model.py had compared their capacitances the same way.
- Fix: tests/test_model.py compares through approx() with no absolute margin. The whole file
  then passed as before, and the same mutation, a chop scale of c_chop in place of 2 c_chop and
  a chop charge of the wrong sign each fail at least one test. tests/test_meas.py and
  tests/test_records.py compare no figure below 1e-9 and were left as they are.

### F36. Multi-finger devices read by the kit as other devices (R4-1)
- Seen (review of stages 2 and 3, notch bench with 20 seeded samples at slow, 1.62 V, core
  extracted, commit 7ee86bc): in sample 14 node 1 sat at 1.52 and 1.20 V, a common mode of
  1.36 V against vcm at 0.81 V, from power-up through calibration. The g13 CMFB tails, written
  as one w=4.4 nf=2 line, carried 72 and 15 uA in place of 5 uA, its cmc sat at 0.38 V, every
  trim was on, and the sample lost 2.61 dB of gain at 1 MHz.
- Cause: the kit picks its bin and its corner shift from the w and nf of each line, so a
  w=4.4 l=0.75 nf=2 nfet is not two w=2.2 fingers. As ngspice reads the kit it carries 11.4
  times the current of the two fingers at ss and -40 C. Magic extracts one device a finger, so
  the drawn core was simulated as drawn, and only the schematic cells were wrong.
- Fix (commit 168d0fe): every multi-finger transistor in spice/ is written as nf=1 instances,
  one a finger, each with its own junction areas, and the replica was trimmed again to the
  extracted core. The comparator's input pair and the core's comparator dummy follow in stage
  4 (four 10/1.5 fingers a side and the dummy's tail switch as its two drawn fingers).
- Outcome (whole CI run of commit 7222178, `bash .ci/run` on a clean clone, 2026-12-25, core
  extracted): slow sample 14 calibrates to code 14 and 9.911 MHz, with its largest node common
  mode 33 mV from vcm and -0.41 dB at 1 MHz. The CMFB tail currents of that sample were not
  read in this run. Other samples still lose common mode on node 3 (F38).

### F37. Calibrated notch spread over mismatch at every corner (rows fnotch_sigma, rej_10m_33)
- Seen (review of stages 2 and 3, 20 seeded samples a corner at 1.62 V, core extracted, old
  device form): sigma 1.25 % at slow and 0.68 % at fast; at tt over 40 samples 0.78 % (F15).
  The rows ask for at most 0.5 % at every corner and 33 dB at 10.000 MHz in every sample.
- Analysis: the calibration picks a whole code, so the notch carries the rounding of the
  replica's crossing onto a code step of 1.4 % of frequency at nominal (architecture, section
  3), about 0.4 % a sigma (the step over the square root of 12). The comparator's offset adds about 0.23 % a sigma at 1.62 V (0.61 mV in the
  cmp_offset bench against a Vth near 260 mV, section 6.2). These two alone give 0.46 %, so
  the unit Gm, node and ladder terms would have to fit in about 0.19 % together. The step is
  set by the specification's binary array.
- Attempt 1, tail mirrors four times the area (every vbn mirror 4.4/1.5 in place of 2.2/0.75).
  The unit_mm bench (two units on one bias, tt, 1.62 V, 20 seeded samples, schematic) gave a
  Gm difference of 0.25 % a sigma against 0.48 %. The notch bench (`signoff sim
  signoff/notch.toml notch --corner tt,slow,fast --samples 0`, core extracted, 2026-12-25)
  then lost depth at slow, 33.3 dB against 42.1 dB, and 31.0 dB at slow and 1.55 V with
  rej_10m 30.4 dB there; the notch moved to 9.851 MHz at tt and 9.855 MHz at fast (9.930 and
  9.926 MHz before). The accuracy bench read a ramp term of -1.57 % at tt and -1.62 % at fast.
  The tails' drain capacitance sits at the two ends of the degeneration resistor and shunts it,
  which gives the unit phase lead (unit_mm: 0.4 degree more at 10 MHz and tt) and more of it at
  slow, where the resistor is high. Not kept. The accuracy bench at slow did not finish within
  its 90 minutes: its operating point fell back to the transient, since the node map had been
  taken from the other sizing.
- Attempt 2, tail mirrors twice the area (2.2/1.5, the same drain as before). Same notch
  command: depth at slow 37.9 dB against 42.1 dB (36.1 dB at 1.55 V), the notch at 9.861,
  9.978 and 9.877 MHz at tt, slow and fast. The block figures gain about a factor 1.4 in Gm
  match, the depth at slow loses 4.2 dB and the 40 dB aim there. Not kept; no mismatch set
  was run with it.
- Attempt 3, the comparator (cmp_offset bench: threshold search with its kickback on a
  floating 1.9 pF node, tt, 1.62 V, 20 seeded samples, schematic, 2026-12-25). Offset sigma:
  0.61 mV with the pair as one 40/1.5 device a side (60 um2), 0.60 mV with four 20/1.5 fingers
  (120 um2), 0.65 mV with four 10/3 fingers (120 um2), 0.82 mV with four 20/0.75 fingers (60
  um2 at four times the W/L) and 0.81 mV with the latch pairs at four times their area (two
  8/1 fingers each). The input pair's area does not set the offset, so the comparator's term
  stays near 0.26 %. The pair is kept at 60 um2, written as the four 10/1.5 fingers a side
  that the core's dummy draws.
- Outcome: the sizing stays as before stage 4. The whole CI run of commit 7222178 (`bash
  .ci/run` on a clean clone, 2026-12-25, core extracted, 20 seeded samples a corner at 1.62 V)
  gave a sigma of 0.91 % at tt (first 20 samples; 1.07 % over all 40), 2.08 % at slow and
  0.73 % at fast, so fnotch_sigma and rej_10m_33 stay pending. Slow is widened by samples 6 and
  17 (F38). Centring slow on its rounding point was not tried: it needs the
  corner-dependent ramp term (-1.38 % at tt and +0.42 % at slow before stage 4) taken out of
  the replica first.

### F38. Node common modes 100 mV off in some samples, through the bias cell's vbp (rows rej_10m_mm, gain_1m_mm, gain_50m_mm)
- Seen (whole CI run of commit 7222178, 2026-12-25, core extracted, 1.62 V): slow sample 17
  calibrates to code 13 like its neighbours but lands at 10.859 MHz with 18.9 dB at 10.000
  MHz; its notch at the mid code before calibration is 8.34 MHz against 7.72 to 7.97 MHz for
  samples 1, 6, 14 and 15, and its largest node common mode is 103 mV from vcm. Slow sample 6
  loses 2.05 dB at 1 MHz and 2.00 dB at 50 MHz with 106 mV of common mode; the same sample
  keeps the largest common mode at tt (106 mV, -0.68 dB) and at fast (99 mV). Slow sample 1
  keeps 27.9 dB at 10.316 MHz.
- Read: the operating point of the AC analysis, in copies of that run's decks (folders
  `spec/notch/slow_vdd_1.62_sample_6` and `_17`) with the node common modes and the cmc lines
  saved and printed, and in a copy of one of them with mismatch off:

  | run | node 1 | node 2 | node 3 | replica | cmc of g31, g33, gin | cmc of g13 |
  |---|---|---|---|---|---|---|
  | slow, 1.62 V, no mismatch | -0.5 mV | -1.4 mV | -4.0 mV | -0.4 mV | 0.430, 0.430, 0.430 V | 0.430 V |
  | slow sample 6 | +29 mV | -10 mV | -106 mV | -1 mV | 0.419, 0.414, 0.414 V | 0.431 V |
  | slow sample 17 | +34 mV | -89 mV | -66 mV | 0 mV | 0.422, 0.423, 0.423 V | 0.452 V |

- Cause, as far as read: a third copy of the sample 6 deck and of the deck with mismatch off
  saved the bias lines, the nodes of the three CMFBs on node 3 and the tail and load nodes of
  their eleven units at the same operating point. In sample 6 vbp sits at 436.8 mV against
  430.5 mV without mismatch (vbn 725.9 against 726.0 mV). Every fixed pmos load of every unit
  hangs on vbp, so at a gm/Id near 15 (by hand) each load carries about a tenth less current than its
  tail sinks. The CMFBs see the whole offset: their sense sources sit about 60 mV below their
  reference sources, against 1.5 mV without mismatch. The output falls until the tails of
  g33, whose input is node 3, drop from 153 to 72 to 76 mV and leave saturation. A deck of g33
  alone on the bias cell (its input across its output as in the biquad, slow, 1.62 V, no
  mismatch, run by hand in ngspice, 2026-12-25, not committed) drew 1 and 2 uA from each
  output. The common mode moved by 11.5 mV a uA and cmc by 0.19 of that, so the three loops
  on node 3 hold about 2.5 uA a side a unit with about 100 mV of error, which is what sample 6
  shows. vbp is set in the bias cell by a half-unit replica, four 2.2/0.75 tail fingers into
  two 6/0.5 load fingers (spice/bias.spice). A draw there is shared by all units, and the units'
  own draws average out, which is why the same sample is the worst at every corner. The 4x
  tail mirrors of F37, attempt 1, would have enlarged the replica's tails, but not its load
  fingers.
- Fix (2026-12-25): the load-gate replica in spice/bias.spice is four unit halves in place of
  one: sixteen 2.2/0.75 tail fingers, four fingers each of the input, cascode and top devices,
  and eight 6/0.5 load fingers, every finger at the density of the units' own, 40 uA in all
  (30 uA more, about 54 uW at 1.8 V against 0.5 mW of margin on the power row). The reference
  diode stays at four fingers: it takes the pin's 10 uA, and its draw moves vbn for the
  replica's tails and the units' tails alike.
- Outcome: the slow samples draw other values once the device list changes, so the samples
  are not the same as before. Over 20 samples at slow and 1.62 V (`signoff sim
  signoff/notch.toml notch --corner slow --at vdd=1.62 --samples 20 -j 7`, 2026-12-25, before
  the trtol change of F41, core extracted as in sign-off, the other cells as schematics) the
  largest node common mode is 100 mV (sample 15) and the worst passband gains -0.87 dB at
  1 MHz and -0.92 dB at 50 MHz (sample 11), against 106 mV and -2.05 dB before. The notch
  itself still spreads: mean 10.168 MHz, sigma 2.23 %, worst rejection at 10.000 MHz 21.5 dB
  (sample 15 at 10.634 MHz, code 14), with samples 10, 11 and 15 above 10.5 MHz. That spread
  is F37's and F39's, not the common mode's.
  In the whole CI run of commit a021506 (same samples, trtol 7 as in F41) node_cm_mm,
  gain_1m_mm and gain_50m_mm were met at every corner: largest common mode 66, 100 and 53 mV at
  tt, slow and fast, worst gain -0.87 dB at 1 MHz and -0.92 dB at 50 MHz (slow sample 11); the
  power row reads 2.04 mW at tt against 1.98 mW before.

### F39. Tracking steps at constant temperature at slow (rows track_walk, track_hold)
- Seen (whole CI run of commit 7222178, 2026-12-25): at slow the track bench started from code
  14 and held 13, one step at constant temperature, and found two walk errors. Both rows were
  met at every corner in the whole CI run of commit 21cdd98, before the devices were written
  as drawn and the comparator pair as fingers.
- Read (accuracy bench at slow without mismatch, `signoff sim mismatch/notch.toml accuracy
  --corner slow --samples 0`, 2026-12-25, with the bias cell of F38): start-up takes code 13
  and lands at 10.148 MHz, +1.47 %, and the bench puts the replica's crossing at 0.998 of the
  code step, on the edge between codes 13 and 14, where code 14 would give about 10.01 MHz.
  Its terms: gm +0.34 %, cap -0.45 %, rounding +0.73 %, design +0.42 %, ramp +0.42 %,
  comparator and ladder near 0. At tt the ramp term is -1.38 % and the crossing 0.47 of a step
  (9.930 MHz, code 21), at fast -1.29 % and 0.54 (9.926 MHz, code 35). So at slow start-up
  decides its last bit on the edge of a step, and tracking, which compares codes 14 and 15 in
  its own windows, can take the other side.
- Cause, as far as read: the replica ramp at slow departs from its value at tt and fast by
  about +1.8 %, a step and a quarter, which the ladder, set for tt and fast, cannot follow.
  What in the ramp moves at slow (the window edges through the drivers, the settling of the
  integrating unit, its output swing at 1.62 V and -40 C) is not read yet.
- Fix: none kept. Moving the ladder to centre slow was tried and did not move slow (F42).
  The rows stay pending.

### F40. Drift benches over their time-out on a slower machine
- Seen (whole CI run of commit 7222178, 2026-12-25): drift_cold at tt and fast and drift_hot at
  tt gave no value, because ngspice had not finished within the bench's time-out. The whole
  run took 134 minutes on 8 cores against 22 minutes for commit 21cdd98; a notch run took
  about 6 minutes with seven others beside it,
  against about 71 s before, so the machine of this run was about five times slower.
- Cause: the machine's speed; the decks are those that finished within their time-out before.
- Seen again (whole CI run of commit a021506 on a clean clone, 2026-12-25, eight runs at once,
  a machine about three times slower than that of the 22-minute runs): the four drift runs
  that walk (drift_cold at tt and fast, drift_hot at tt and slow) were stopped at 20 minutes,
  and the track runs took 16 to 19 minutes. The bench's time-out is its `minutes`, 20, with no
  patience set, not 60 minutes as read above.
- Fix: the track bench takes 40 minutes and the two drift benches 60 (signoff/notch.toml);
  the decks are unchanged.

### F41. Whole CI over the CI's limit of 7200 s
- Seen: the project's CI did not finish commit b65b42b within its 7200 s. The whole run of
  commit 7222178 on a clean clone here took 134 minutes; of its 889 CPU-minutes of bench runs
  (summed from the run folders' times) the 86 notch runs took 619, at 240 to 300 s each where
  every operating point converged and 550 to 760 s where ngspice fell back to its
  pseudo-transient, six times a run (17 of the 40 samples at tt and most samples at slow).
- Cause: each notch run solved the operating point three times after the calibration (an op
  for the node common modes, then one before each AC sweep), and with the XSPICE controller
  present ngspice cuts the transient's trtol from 7 to 1. A run at tt on this machine, alone
  (copy of `signoff sim` of the notch bench, `rusage` after each analysis): transient 130 s,
  op 25 s, each sweep 26 s, nearly all of it in the operating points' gmin stepping.
- Attempt 1, kept: the node common modes are read from the first sweep's own operating point
  (`option keepopinfo`, `setplot previous`), so the separate op goes. At tt the run read the
  same cm_ac_mv (4.78381 mV) and took 3 min 16 s against 3 min 44 s.
- Attempt 2, not kept: the node map set again from the run's own levels at the end of the
  calibration (each level a parameter, `alterparam` and `reset`), on copies of slow sample 1
  and tt sample 22 of the run of 7222178. Both gave the same figures to every printed digit,
  so the draw held across the reset, but both operating points still fell back (78 s and
  160 s for the two sweeps at slow). With the exact levels of a converged op as the map, the
  op at tt still needed true gmin stepping (13.5 s against 23.9 s), and also with a 1e-12
  gshunt or 2000 iterations, as F13 found at slow.
- Attempt 3, kept: the sweep at the mid code, which only the information row f_precal reads,
  runs where there is no mismatch; a sample writes mid_code_skipped.txt in its place, and the
  measurement script takes f_precal only from a run that swept it. 20 samples at slow
  (`signoff sim ... --corner slow --at vdd=1.62 --samples 20 -j 7`, 2026-12-25) took 366 s a run
  on average with seven others beside it, with at most two fallbacks a run.
- Attempt 4, kept: `set xtrtol=7` before the calibration transient of the notch and accuracy
  benches. Copies of the tt run and of the slow run at 1.62 V, six at once: 114 s against
  150 s at tt and 118 s against 166 s at slow, the same codes (21, 13) and end of calibration,
  node common modes within 0.04 mV. The tracking, drift, spur and hd3 benches keep trtol 1.
- Outcome (whole CI run of commit a021506 on a clean clone, `bash .ci/run` with an empty HOME,
  2026-12-25): a notch sample took 211 s of wall time on average at tt, 305 s at slow and
  351 s at fast with seven other runs beside it, against 440 to 760 s in the run of 7222178.
  The fallback came in 18 of the 40 samples at tt, 18 of 20 at slow and 1 of 20 at fast, once
  or twice a run in place of six times. The whole run still took the time given in the README,
  far over 30 minutes on this machine: the 86 notch runs, the track, drift, hd3 and spur runs
  and the planted faults together hold about 8 cores for over an hour here.
- Cost of attempt 4: at slow, 5 of the 20 samples (10, 12, 16, 17 and 19) found a code one unit
  away from the same samples with trtol 1 (`signoff sim ... --samples 20`, before this change),
  three of them one unit lower. Their last decision lies within the solver's error of the
  threshold, as F39 reads for slow without mismatch; tt and slow without mismatch kept their
  codes. The sample statistics at slow moved little (mean 10.191 against 10.168 MHz, sigma
  1.79 against 2.23 %, worst rejection 21.5 dB in sample 15 either way).

### F42. Centring slow on its rounding point with the ladder ratio
- Seen: F39; the crossing of the replica at slow sits at 0.998 of the code step.
- Attempt 1 (spice/refgen.spice at 18 1/2 units a side, Vth/Vin = 44/7, 0.38 % below
  44.167/7; `signoff sim` of the notch bench at tt, slow and fast and of the accuracy bench at
  slow and tt, 2026-12-25): tt and fast kept codes 21 and 35, and the crossing at tt moved from
  0.47 to 0.75 of a step, as the ladder's quarter step predicts. Slow kept code 13 and
  10.148 MHz; its crossing read 1.014 and its ramp term rose from +0.42 to +0.85 %, taking up
  the whole change. At 1.55 V slow kept code 16.
- Attempt 2 (18 2/3 units a side, 44.333/7, 0.38 % above; notch bench at the three corners):
  the same codes at 1.62 V (21, 13, 35), and slow at 1.55 V moved from code 16 to 15.
- Outcome: no ratio of the ladder moves slow onto code 14 while tt and fast keep their codes
  near the middle of their steps, since slow's ramp departs from theirs by more than a step
  and does not follow the ladder as the accuracy bench's linear terms assume. The ladder stays
  at 44.167/7. Slow needs a fix of its own ramp (F39).

### F43. Tracking settles with a step back and forth after cooling at fast (row drift_cold_walk)
- Seen (`signoff sim signoff/notch.toml drift_cold drift_hot --corner tt,slow,fast --samples 0`,
  2026-12-25, core extracted): at fast, after the die cools to -40 C, the core walks from code
  35 to 45 one unit every 12 cycles, then steps to 46 at 10.1 us and back to 45 at 11.1 us; the
  row counts 2 walk errors. The notch at the end is 9.983 MHz and every other drift row is met
  at every corner (drift_cold 9.926 and 9.992 MHz at tt and slow, drift_hot 9.956, 10.018 and
  9.926 MHz).
- Cause: not read. The walk ends where the two decisions of a tracking pair fall on either side
  of the threshold, as start-up does at slow (F39).
- Fix: none yet; the row is pending.

## Power-up harness and benches

### F7. Reference current source at 0 V supply
- Seen: with a plain 10 uA current source from vdd, the power-up from 0 V did not start
  cleanly: the source pushed the iref pin above the ramping supply.
- Cause: an ideal current source has no compliance.
- Fix: the bench's reference current has the compliance of a source fed from vdd (it falls to
  zero as its headroom goes); it is a bench source outside the IP.

### F8. AC analysis after the power-up transient followed the supply ramp
- Seen: at slow the AC results after calibration were those of a half-powered circuit.
- Cause: the operating point of the AC analysis fails to converge at slow, and ngspice's
  pseudo-transient fallback runs the supply's PWL waveform from 0 V again.
- Fix: the notch bench alters the supply to a steady level before the AC analyses.

### F9. Controller outputs are zero at an operating point
- Seen: the AC analyses after calibration ran at code 0.
- Cause: d_cosim outputs are 0 during an operating point, and the AC analysis takes one.
- Fix: each controller output in the harness is ORed with a hold level that the bench sets with
  alter after the transient, from the code read at the end of the transient.

### F10. Icarus runs one analysis a process
- Seen: the d_cosim instance under Icarus could not start again for the AC analyses.
- Cause: an Icarus instance can't be started twice in one ngspice process.
- Fix: the notch bench runs the controller as a Verilator library built by `ngspice vlnggen`;
  Icarus stays in the one-transient co-simulation smoke deck.

### F11. Measures kept stale values
- Seen: figures that did not change when the circuit did.
- Cause: a node missing from the save list makes .meas fail, and a failed .meas keeps its old
  value.
- Fix: the save lists name every node that the control section reads, and the measurement
  scripts refuse missing or non-numeric figures.

### F12. HD3 record started too early
- Seen: an HD3 figure that moved with where the record began.
- Cause: the record began while the filter was still settling from the start of the tone.
- Fix: the coherent record starts 1.9 us after the tone and spans whole periods.

### F21. Bias lines compared with a point on a switching kick (row startup)
- Seen: `signoff run signoff/notch.toml` with the extracted core, startup row: 1 to 3 checks
  over their limits at every corner, all of them bias lines (vbnc 2.7 mV and vbpc 3.8 mV at
  tt against 1 mV).
- Cause: the bench compared each bias line at the sample point with its value at the end of
  the run, 4 us, which falls on a clock edge of the calibration. Each window edge kicks vbnc and
  vbpc by 3 to 4 mV for some nanoseconds. At the same phase of the sequence, one to five
  measurements later, the lines differ from the sample by at most 0.26 mV (tt, a copy of the
  bench deck run to 8 us).
- Fix: the later point is five measurements (1 us) after the sample, at the same phase.

### F22. Tracking benches over the time of CI
- Seen: the first whole run with tracking took 51.8 minutes on 8 cores (288 CPU-minutes), and
  the track bench timed out after 30 minutes at every corner. One bench held the start-up, the
  two walks and both drift runs, 37 us of transient at 0.5 ns steps, and its three runs were
  queued behind the 46 notch runs.
- Cause: one long deck a corner, and every run began with the 1 us supply ramp.
- Fix: the drift runs are benches of their own (drift_cold and drift_hot), a corner already at
  the die temperature takes its AC at the held code without a second run, the tracking and spur
  runs start from a steady supply (power-up is the notch bench's), and the spur row takes two
  seeded mismatch runs a corner in place of three, the fewest that signoff takes.
  The tracking and drift runs take reltol 1e-3, which at tt gave the same codes as 1e-4 in
  about two thirds of the time, and the tracking rows come first among the project's rows.
- Outcome: the next whole run of CI (2026-12-24, clean clone) took 33 minutes 39 seconds (234
  CPU-minutes), still over the 30 minutes aimed at. The 46 notch runs take about half of it
  and the tracking runs start after them.

### F24. Whole sign-off still over the time of CI
- Seen: after F22 the whole run took 33 to 35 minutes. The calibration transient spends most
  of its time in the 24 SAR cycles, at about 170 time points after every rising clock edge, and
  takes 5.3 s for subcircuit and parameter expansion before the first point.
- First fix, partly wrong: the benches that use the harness take KLU in place of Sparse 1.3
  (notch transient 37 s against 46 s at tt, same code); the notch calibration transient, hd3 and
  spur run at reltol 1e-3, each compared with 1e-4 in its deck; the notch bench's AC analyses
  return to 1e-4 and take 200 points a decade. Sign-off was also set to four runs at a time,
  from timings of eight notch runs at once (about 190 s each) that were taken while other
  simulations shared the machine. A whole CI run with these settings, again with other work on
  the machine, took 35 minutes.
- Cause of the wrong setting: the timings were not taken on a quiet machine. Measured again with
  nothing else running (notch bench at tt, 8 samples, 10 runs, `signoff sim --samples 8`),
  -j 8 took 137 s of wall time and -j 4 took 205 s, at 67 to 71 s of CPU a run either way, and a
  pure CPU loop slowed by 1.15 times at eight copies.
- Fix: sign-off and the crossing runs use one run a core again (`SIGNOFF_JOBS`, `JOBS`).
- Outcome: whole CI runs on clean clones (`bash .ci/run`, 2026-12-24) took 20 minutes 15 seconds
  at commit 40ebd79 and 22 minutes 11 seconds at commit 21cdd98, against 30 minutes allowed.

### F13. DC operating point at slow
- Seen: at slow the operating point of the whole filter converges only through ngspice's
  transient fallback (notch, noise, nodecap and dcop benches; signoff notes each). The bias
  cell, one unit, the core alone, one gm5 group and the replica with its ladder each converge
  at slow; the biquad as a whole does not.
- Attempt 1 (first cut): on the biquad alone, more iterations, more gmin and source steps, a
  1 Tohm shunt on every node and a larger gmin. None converged.
- Attempt 2 (dcop bench deck at slow, run by hand in ngspice, 2026-12-24): the fallback's own
  solution was written out and given back as `.nodeset`. With every node set, Newton converges
  at once, and it still does with the 36 array bottom plates left out. So the fallback's
  solution is a fixed point of Newton and no second state is involved. Leaving out only the
  core's inner nodes, or only the replica's, brings the fallback back, and so does a nodeset of
  just the filter and replica nodes from the start-up transient. KLU, 2000 iterations with 200
  gmin and source steps, and a 1 Gohm shunt on every node each fell back too.
- Attempt 3 (dcop bench deck at slow from `build/dcop-f13-1`, run by hand in ngspice in
  `build/f13-try`, 2026-12-24). Each of these still fell back:
  - a `.nodeset` of the 36 array bottom plates to 0 V, or to the fallback's levels;
  - the bias, core and code drivers alone with every core array taken out, so the floating
    bottom plates are not the cause;
  - a 1 Mohm from the comparator's latch node to ground, which gives its NOR latch (undefined
    at DC with the strobe low) one state;
  - reltol 1e-3, abstol 1e-10 with vntol 10 uV, and gminfactor 2 and 1.3 with 500 iterations;
  - every node set from the tt operating point;
  - a DC sweep of the supply from 1.8 V to 1.5 V in 10 mV steps, where 27 of the 31 points
    fell back.

  Temperature plays no part: ss at 27 C also falls back. The supply does: ss converges by
  true gmin stepping at 1.70 V and 1.8 V, and tt at 1.55 V only by source stepping. The bias
  alone needs dynamic gmin stepping, and the bias with the two core transconductor groups
  needs true gmin stepping.

  Newton's reach is wide once most analog nodes start near their levels. From the converged
  solution it converges at once with every node moved by 50 mV, or at random by up to 20 mV.
  Eleven nodes at the fallback's exact levels also converge: nodes 1, 2 and 3, the replica gm
  outputs, the dummy output and the two replica CMFB lines. The same eleven at round design
  levels, 10 to 20 mV off, do not.
- Cause: ngspice's gmin and source stepping lose their way on the coupled high-gain loops of
  the core, the replica and their common-mode loops at 1.62 V and below. Newton converges only
  from a start near the solution. The true DC holds every off bottom plate at 0 V through its
  switch. The fallback leaves them wherever its 10 us pseudo-transient ends (+0.12 V on C1 and
  -0.27 V on C2 in `build/dcop-f13-1`), and the AC figures move with that state although the
  node voltages agree with the converged ones to about 0.01 mV.
- Fix: `benches/nodeset.spice` holds a map of 312 analog nodes (filter, replica, bias, ladder)
  on a 50 mV grid, taken from the converged slow operating point by `benches/nodeset.py`. The
  logic is left out because every bench sets it to its own state (the first map held the
  replica's window and reset gates in reset, and the nodecap bench, which reads the replica
  integrating, still fell back). The bottom plates sit at 0 V at DC, and the core's inner
  nodes have other names in the extracted netlist, so both are left out too. The harness and
  the dcop, noise and nodecap benches include the map. The map must be written again after a
  change to the circuit. A stale map only brings the fallback back, because ngspice releases
  the nodesets before its last iterations (the first map set the bottom plates to the
  fallback's levels, and Newton still brought them to 0 V).
- Outcome: the runs below (`signoff sim --samples 0`, core extracted, 2026-12-24) are compared
  with a copy of the previous commit run the same way (`build/base-f13`). Every operating
  point of these runs now converges without the fallback, most at slow by Newton at once.

  | Run | Ops falling back, before | After | Figures after (before) |
  |---|---|---|---|
  | dcop, slow (`build/dcop-f13-slow-map`) | 1 | 0 | nodes 1, 2, 3, replica 4.697, 10.514, -20.735, -1.259 mV (4.696, 10.526, -20.730, -1.256) |
  | dcop, tt (`build/dcop-f13-tt-map`) | 0 | 0 | unchanged |
  | notch, slow (`build/notch-f13-3`) | 2 | 0 | code 13, 10.025 MHz, 43.155 dB, rej_10m 42.360 dB (42.352 dB) |
  | notch, slow at 1.55 V | 4 | 0 | code 16, 9.7440 MHz, 42.264 dB (9.7360 MHz, 41.919 dB) |
  | notch, tt (`build/notch-f13-4`) | 0 | 0 | code 21, 9.9458 MHz, 53.577 dB, unchanged |
  | notch, tt at 1.55 V | 4 | 0 | code 22, 9.8980 MHz, 50.517 dB (9.8984 MHz, 50.517 dB) |
  | noise, slow (`build/noise-f13-2`) | 2 | 0 | 434.54 uVrms (434.51) |
  | nodecap, slow (`build/nodecap-f13-2`) | 5 | 0 | node match 3.73 fF (4.39 fF) |
  | notch, fast (`build/notch-f13-5`), also at 1.55 V | 0 | 0 | code 35, 10.0184 MHz, 55.573 dB, unchanged; rej_10m at 1.55 V 49.033 dB (49.045 dB) |
  | startup, tt and slow (`build/startup-f13-3`, `build/startup-f13-4`) | 0 | 0 | unchanged |

  The largest moves are those of the slow 1.55 V point (8 kHz, 0.35 dB of depth) and of the
  node match at slow (0.66 fF, all three nodes read about 3 to 4 fF more). The filter and
  replica nodes agree to about 0.01 mV, so these moves come from nodes that no figure reads,
  such as the bottom plates. The replica trim in
  `spice/replica.spice` was chosen against the fallback's +4.4 fF at slow. The track, drift
  and spur benches and hd3 were started at slow only as far as the operating point of their
  first transient, which converged without the fallback in each (`build/probe-f13-*`), and
  were stopped there.
- Whole CI run after the fix (`bash .ci/run` on a clean clone of commit 21cdd98, 2026-12-24):
  signoff noted the fallback on two benches only, in place of seven. Every corner run without
  mismatch converged by Newton. The fallback stays in 17 of the 40 mismatch samples of the
  notch bench (tt, 1.62 V) and in both seeded spur samples at slow, where the mismatch moves the
  nodes out of the map's reach. It stays on the pending list after three recorded attempts.

## Drawn core

### F16. Degeneration resistors drawn in pieces
- Seen: core bench at tt, code 24, on the first extracted core: 8.16 MHz, and 9.61 MHz with
  every wiring capacitor taken out of the netlist, against 10.08 MHz for the schematic without
  wire loads. The figures come from the bench deck of `build/layout-8`, run again with ngspice
  on the netlists that `build/layout-2` and `build/layout-3` hold.
- Cause: each degeneration half was drawn as three pieces of two segments. Every res_high_po
  segment carries its own head resistance and 0.25 um of extra body, so a half held six heads
  where the schematic has one, about 6 % more resistance and a lower Gm. LVS does not compare
  resistor bodies, so it passed.
- Fix: every res_high_po in the core is drawn as one straight segment of the schematic length.
  Without wiring capacitors the extracted core then gives 10.07 MHz (netlist of
  `build/layout-4`).

### F17. Wiring capacitance of the drawn core
- Seen: core bench at tt, extracted, code 24, fixed part 41.5 units: 8.55 MHz, where the
  schematic with its estimated 20 fF wire loads gives 9.98 MHz (`build/layout-9`). With the
  node wiring alone 8.90 MHz, with the transconductors' inner wiring alone 9.63 MHz (netlist
  of `build/layout-4`, run again as in F16).
- Cause: each node carries 311 to 347 fF of wiring (top-plate straps over the bottom plates, the
  node tracks along the transconductor rows, the spines) against the 20 fF estimate, and the
  wiring of the tail and cascode nodes slows each transconductor.
- Fix: the fixed part of each core array is cut to 30 units in `spice/core.spice`, and the
  layout sizes its fixed plates from that value. The extracted core resonates at 9.98 MHz at
  code 24 and tt (`build/layout-28`), as the schematic did, and with the replica as it stands
  the nodecap bench reads 8.3 fF of mismatch at tt (`build/layout-29`).

### F18. Lying resistors cost notch depth
- Seen: with the long resistors laid on their side above the transconductor channels, the core
  shrank from 101,900 to about 70,000 um2, but the notch depth at tt fell from 53.9 dB
  (`build/layout-12`) to 41.2 dB (`build/layout-18`). With each degeneration half across the
  axis it came back only to 45.6 dB at tt and 39.7 dB at slow (`build/layout-24`,
  `build/layout-25`).
- Cause: the tail nodes carried 46 fF and then 35 fF of wiring, against 28 fF with the
  resistors standing beside the input fingers. Capacitance on the tails bypasses the
  degeneration at high frequency, which adds phase lead to Gm and lowers the Q of the
  resonator.
- Fix: the resistors stand, one degeneration half each side of the axis. Depth is a binding
  row and area is only reported, so the larger core is kept.

