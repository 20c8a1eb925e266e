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
  at slow, +1.5 fF at fast (nodecap bench at each corner).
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

### F3. Reference ratio against the replica's real ramp
- Seen: after F1, F2 and F4 the SAR still settled high at every corner: notch 10.14 MHz
  (code 20) at tt, 10.30 MHz (code 11) at slow, 10.15 MHz (code 34) at fast (notch bench, each
  corner). The replica deck showed its ramp 0.5 % short of 2 Gm Vin T / C at tt; the core
  needed a code 0.8 to 1 unit above the replica's crossing.
- Cause: the replica's effective window is a little shorter than two clock periods (the edges
  of the input and output windows, the precharge remainder of F4), and the core, which sees
  none of this, sets the notch by Gm / sqrt(C1 C2).
- Fix: the ladder's Vth/Vin is lowered from 44/7 to 43.5/7 (1.1 %), by making the quarter
  units beside the input four units in parallel. Notch bench after the fix: 10.14 MHz (code
  20, replica crossing at 20.93, so the code sits at the bottom of its LSB) at tt, 10.14 MHz at
  slow, 10.04 MHz at fast.

### F4. Precharge remainder at slow and low supply
- Seen: at slow and 1.55 V the SAR settled at code 16 (9.84 MHz) while the replica deck put
  the crossing near 13; bit 4 read +2.9 mV where bit 0, one code away, read -15.7 mV.
- Cause: the precharge switches (4/0.5 and 10/0.5 low-threshold) barely conduct at mid-rail at
  slow and 1.55 V. With the ladder taps the array precharged with a 27 ns time constant, and
  the 85 ns of precharge left 11.6 mV of the previous bit in the next one (5.3 mV at 1.62 V).
- Fix: 8/0.35 and 20/0.35 switches, half-size dummies to match. At slow and 1.55 V the code is
  now 13 (10.30 MHz), against 11 to 12 at 1.62 V.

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

### F14. Core leaving its code while tracking (row track_walk)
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
- Open: the replica's memory at fast and -40 C needs its own measurement and fix in the replica
  (precharge), and the row stays on the pending list until then.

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

## Open

### F13. DC operating point at slow
- Seen: at slow the operating point of the whole filter converges only through ngspice's
  transient fallback (notch, noise, nodecap and dcop benches; signoff notes each). The bias
  cell, one unit, the core alone, one gm5 group and the replica with its ladder each converge
  at slow; the biquad as a whole does not. On the biquad alone, more iterations, more gmin and
  source steps, a 1 Tohm shunt on every node and a larger gmin were each tried, and none
  converged.
- Cause: not found yet. The fallback's solution has every filter and replica node within
  50 mV of vcm (row startup_dc, 0 nodes at slow), and the start-up transient settles (row
  startup), so no latched state is seen.
- Fix: none yet; on the pending list.
