# Real-number model of the notch filter

## 1. Model

The model (`model/notch_model.sv`, one module) is written in real-number SystemVerilog and runs in
Icarus 13 with `iverilog -g2012`. It has the ports of the analog top's calibration path
(core_code, rep_code, rep_rst, chop, inen, strobe, cmp), so notch_cal runs around it unchanged.
The filter is written as the node equations of nodes 1, 2 and 3, in differential voltages with
the capacitance of one side:

    C1 dv1/dt = 2 (i13 - i12) - g1 v1
    C2 dv2/dt = 2 i21 - g2 v2
    C3 dv3/dt = 2 (iin - i31 - i33) - g3 v3

Each gm current is N Gm (v - tau dv/dt) for its input node, with N units (1, 1, 1, 5, 3, 3 for
g12, g21, g13, g31, g33, gin), and each node's conductance is the output conductance of the
units that drive it. The nodes are stepped by Heun's method. C1 and C2 follow the core code
through the array map. The plates of the bits that are on join the node, and the floating
bottom plates of the bits that are off pass the charge that nodal analysis of their
capacitances gives (to the node, to ground, and to the other bits' bottom plates).

The replica ramps as C dv/dt = 2 Gm (Vin +- Vos) - g v from its precharge of -Vth while reset
is low and inen is high, and holds otherwise. The window is the time that notch_cal holds inen
high, so it is two clock periods. Chopping flips the sign of the gm's offset Vos. A chop edge
inside the window also swaps the gm side of the output switches between the two array nodes.
That capacitance (c_chop a side) was charged to one node and joins the other, so the chop scales
the differential voltage by 1 - 2 c_chop / C and then adds 2 q_chop / C, where q_chop is the
charge a side that the swap itself delivers when the outputs are held (the input swap, the break
before make, and the gm side's charge at the drop across the output switches). The comparator
decides cmp_delay_ns after the strobe edge, against cmp_offset, and latches.

The variables vin, vout, gm_scale and cmp_offset can be reached hierarchically, and
`load(path)` reads a file of `name = value` lines that must give every parameter. The
parameters come from block runs of the transconductor cells, the core and the replica, each
alone, at the corner of the run. No parameter is read from the whole-IP runs that the model is
compared with (section 2). The table below lists where each parameter comes from.

| Parameter | Meaning | Block run |
|---|---|---|
| gm_unit, tau_unit | Gm of one unit at 10 MHz and its excess delay from the phase there | `benches/model_unit.sp`, unit with cmfb1, outputs held at vcm |
| go_unit | output conductance of one unit, a side | `benches/model_unit.sp`, 1 kHz |
| vin_replica, vth_replica | ladder taps | `benches/model_unit.sp` |
| c_unit | MIM unit plate | `benches/model_unit.sp`, cap_array with unit-size fixed plates, every bit on, divided by 71 |
| gm12_core, gm21_core | Gm of g12 and g21 in place, mean of codes 0, 21, 42 and 63 | `benches/model_core.sp`, the extracted core alone, current in the short of the node that each one drives |
| c1_*, c2_* | array maps of nodes 1 and 2 | bits, units and wire capacitors from the extracted core, switch junction from the unit deck, fixed part from the node readings of `benches/model_core.sp` at codes 0, 21, 42 and 63, plus the loads of the biquad's other cells |
| c3_node | node 3 with the ADC load | loads of the biquad's cells and wires on node 3, and cadc |
| gm_replica | Gm of the replica in place at the ladder's Vin | `benches/model_replica_node.sp`, the replica alone, outputs held at vcm, current over Vin |
| crep_* | array map of the replica node, integrating | the schematic cap_array with its estimated wiring (`spice/array_wiring.spice`), fixed part from the node readings of `benches/model_replica_node.sp` |
| g_replica | replica node conductance while integrating | `benches/model_replica_node.sp`, 1 kHz |
| c_chop | gm side of the output switches, with half the channel of the switches that are on | `benches/model_replica_node.sp`, mean of the gm side read with the window shut and of what the window adds to the node |
| q_chop | charge a side of one chop edge with the outputs held | `benches/model_replica_node.sp`, transient from the integrating operating point, against the steady current before and after |
| vos_replica | replica gm offset | 0, since chopping removes it |
| cmp_delay_ns | comparator decision after the strobe | 2 ns, from the StrongARM's 1.9 ns clock delay at tt |

The loads of the biquad's other cells are read from its netlist (`spice/biquad.spice`). Each
gm1, gm3 or gm5 instance adds its input capacitance to the node on its inputs and its output
capacitance to the node on its outputs, as `benches/model_unit.sp` reads them for each cell
alone with its outputs held. Node 1 takes g13's output and g31's input, node 2 takes nothing
beyond the core, and node 3 takes the outputs of gin, g33 and g31, the inputs of g33 and g13, and
the biquad's 20 fF of wire. The node readings follow the nodecap bench: +1 A and -1 A into the two
sides of one node, with the other node shorted differentially, and the replica integrating with
its outputs held through 100 kohm.

## 2. Model against the transistors

The command bench `model` (`build/venv/bin/python -m meas.model`) runs the block decks of section 1 and writes
the parameter file. It then runs three transistor references, each in its own deck:
`benches/model_replica.sp` (one window of the replica at code 24), `benches/model_ip.sp` (the
filter AC of the whole IP at seven codes, from the operating point that `benches/model_op.sp`
finds) and `benches/model_cal.sp` (power-up and calibration by notch_cal as in the notch bench,
then the AC at the code found). notch_cal then calibrates the model, and tones are swept through
the model around the notch at the seven codes and at the code that it found. The core is
extracted and the other cells are schematic. The rows are listed in the table below.

| Row | Figure | Limit |
|---|---|---|
| model_fnotch (locked) | worst notch error of the model against the transistor AC at codes 0, 21, 42, 63, 10, 32 and 53 | at most 2 % |
| model_cal_fnotch | notch of the model after notch_cal | 9.5 to 10.5 MHz |
| model_cal_match | notch that notch_cal reaches on the model against the notch that it reaches on the transistors | at most 2 % |
| core_gm_match | in-place Gm of g12 and g21 on the core alone against the Gm of the unit alone, the worst of the two | at most 0.3 % |
| ramp_match | replica ramp over one window at code 24, model (`meas.model.ramp`) against the transistor replica | at most 0.5 % |

The calibrated comparison moves in whole codes, so one code apart reads 1.2 to 1.6 % at the
corners' codes. The figures below come from `signoff sim signoff/notch.toml model --corner C
--samples 0 -j 1 --out build/model/C` on 2026-12-24 at commit 5142186. Each run takes about
2 minutes on one core (tt: 2 min 1 s wall, 1 min 58 s of CPU, of which the transistor
calibration takes 75 s, with one other model run beside it).

| Corner | model_fnotch | Model code | Transistor code | Model notch (MHz) | Transistor notch (MHz) | model_cal_match | core_gm_match (gm12, gm21 over the unit) | ramp_match (signed) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.017 % | 21 | 21 | 9.9460 | 9.9458 | 0.002 % | 0.054 % (1.0004, 1.0005) | +0.138 % |
| slow | 0.051 % | 14 | 14 | 9.8671 | 9.8709 | 0.039 % | 1.569 % (0.9843, 0.9845), missed | +0.202 % |
| fast | 0.024 % | 35 | 35 | 10.0198 | 10.0180 | 0.014 % | 1.011 % (1.0100, 1.0101), missed | +0.204 % |

The model and the transistors find the same code at every corner, and the transistor codes are
those of the notch bench (Results of the README). core_gm_match misses at slow and fast by the
multi-finger devices of the drawn core (architecture, section 6.1), which the model itself takes
in through gm12_core and gm21_core, so model_fnotch stays at 0.05 % or less. The model's tones
and the zeros of its node equations agree within 0.023 % at every code and corner, and the array
maps fit the node readings within 0.05 fF.

The replica terms read as given in the next table, from the same runs. The chop adds about
+1.4 % to the ramp at tt, which is what the model missed before (F34).

| Corner | c_chop (fF) | q_chop (fC) | Replica Gm in place over the unit's | g_replica (uS) |
|---|---|---|---|---|
| tt | 40.5 | -3.03 | -0.09 % | 0.171 |
| slow | 38.1 | -6.07 | -0.27 % | 0.174 |
| fast | 40.0 | -2.80 | -0.07 % | 0.184 |

The ramp left over (+0.14 to +0.20 %, the model larger) is not taken apart. The transistor
replica's node sits near 1.0 V of common mode over the window while the readings hold it at vcm
(0.9 V at tt), and the window edges are not modelled. Notch depth is not compared, and the
excess phase is the schematic unit's, which misses the phase lead that the drawn core's tail
wiring adds (F18).

Two earlier versions of the array map failed. A map linear in the code missed the core readings
by 25 fF, because the drawn core's off bottom plates couple to those of the bits that are on
(about 3.7 fF a unit). A mean-field form of that coupling fitted the four codes within 0.3 fF but
missed code 32 by 1.7 % in notch frequency (`build/model-4`). The nodal map from the extracted
wire capacitors replaced both.

## 3. Planted fault

`tests/faults/replica_arrays_default_fixed.patch` drops the nfix override of both replica arrays,
so they take cap_array's default fixed part of 41.5 units in place of 31.10. The replica block run
carries the heavier replica node into the model, which then calibrates the core light, and the
row model_cal_fnotch fails at every corner. The transistors calibrate light by the same code, so
model_cal_match still holds. The table below gives the figures of a copy of the project at commit
6cc6b24 with the patch applied (`build/fault-src`, `signoff sim signoff/notch.toml model --corner
C --samples 0 -j 1`, runs `build/fault-src/build/model-fault`, `model-fault-slow` and
`model-fault-fast`, 2026-12-24).

| Corner | Model code | Transistor code | Model notch (MHz) | Transistor notch (MHz) | model_fnotch |
|---|---|---|---|---|---|
| tt | 11 | 11 | 11.626 | 11.626 | 0.017 % |
| slow | 4 | 4 | 11.908 | 11.913 | 0.051 % |
| fast | 24 | 24 | 11.322 | 11.320 | 0.024 % |

## 4. Calibration over the tuning range

This record runs outside CI. It uses the 27 C parameter set of `make model-records` (tt, 1.8 V).
gm_scale steps gm/C from 0.65 to 1.5 times nominal in 200 steps, and notch_cal calibrates the
model from reset at each step, with a comparator offset of 0, +2 mV and -2 mV. The rounding code
is the code nearest the continuous code whose notch is exactly 10 MHz. The command
`make model-records MODEL_RECORDS=build/model-records-f23` ran on 2026-12-24, with the replica
arrays carrying their estimated wiring (F23), and its results are given in the table below.

| Offset | Points at -2 LSB | at -1 LSB | at 0 | at +1 LSB | Worst |
|---|---|---|---|---|---|
| 0 mV | 0 | 54 | 147 | 0 | -1 LSB at gm/C 0.701 (code 0, rounding code 1) |
| +2 mV | 6 | 147 | 48 | 0 | -2 LSB at gm/C 1.300 (code 41, rounding code 43) |
| -2 mV | 0 | 0 | 152 | 49 | +1 LSB at gm/C 0.727 (code 3, rounding code 2) |

With no offset the code is never more than one from the rounding code. A calibration that
rounds exactly would leave the code on the continuous code on average, and this one leaves it
0.23 LSB below under code 10 and 0.40 LSB below above code 50. The offsets of 2 mV move the code
by about 0.35 LSB under code 10 and 0.75 LSB above code 50, because 2 mV against a Vth of
292 mV is a fixed share of the node, which holds more units at high codes. Together these leave
six points two short at +2 mV, all between codes 41 and 56 (F23). The earlier record
(`build/model-records-1`, the replica without its array wiring) found two short at 6, 21 and 1
points with no offset, +2 mV and -2 mV, the worst at codes 0 and 1, because the replica match
then moved by -50 to +16 fF over the codes.

## 5. Tracking through a temperature ramp

This record runs outside CI in the same command as section 4. The three parameter sets come
from the model bench at tt and -40, 27 and 85 C, and each parameter follows a quadratic through
them. The model starts up at -40 C, holds for 100 us, warms to 85 C over 250 us, holds for
100 us, cools to -40 C over 250 us and holds for 100 us, with tracking on. The notch is the zero
of the node equations at the core code every 0.5 us. The results of run
`build/model-records-f23` are given in the table below.

| Figure | Result |
|---|---|
| worst notch error against 10 MHz | +1.34 % |
| largest core step | 1 code |
| core steps at constant temperature (more than 10 us into a hold) | 0 |
| core steps in the first 10 us of a hold | 0 |
| core steps on the ramps | 16 (codes 25 to 17 and back) |

The start-up codes from the three block runs are 25 at -40 C, 20 at 27 C and 17 at 85 C, and
the model's calibrated notch there is 10.075, 10.092 and 9.975 MHz.

## 6. Not run

- The model bench at the crossing corners, and with mismatch.
- A comparison of the model's depth, passband gains or HD3 with the transistors.
- The tuning sweep with the parameter sets of slow or fast.
- A drawn replica, so the replica map is the schematic's with its estimated wiring.
- The records of sections 4 and 5 with the parameters of the block runs of section 1, which also
  carry the chop.
