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
high, so it is two clock periods. Chopping flips the sign of the gm's offset Vos only. The
comparator decides cmp_delay_ns after the strobe edge, against cmp_offset, and latches.

The variables vin, vout, gm_scale and cmp_offset can be reached hierarchically, and
`load(path)` reads a file of `name = value` lines that must give every parameter. The table
below lists where each parameter comes from. The unit deck, the replica deck and the whole-IP
decks are run by the `model` command bench at the same corner.

| Parameter | Meaning | Block run |
|---|---|---|
| gm_unit, tau_unit | Gm of one unit at 10 MHz and its excess delay from the phase there | `benches/model_unit.sp`, unit with cmfb1, outputs held at vcm |
| go_unit | output conductance of one unit, a side | `benches/model_unit.sp`, 1 kHz |
| gm_replica | Gm of one unit at plus and minus the ladder's Vin | `benches/model_unit.sp` |
| vin_replica, vth_replica | ladder taps | `benches/model_unit.sp` |
| c_unit | MIM unit plate | `benches/model_unit.sp`, cap_array with unit-size fixed plates, every bit on, divided by 71 |
| gm12_core, gm21_core | Gm of g12 and g21 in place on the drawn core | `benches/model_ip.sp`, current in the short of the node each one drives |
| c1_*, c2_* | array maps of nodes 1 and 2 | bits, units and wire capacitors from the extracted core, switch junction from the unit deck, fixed part from the node readings of `benches/model_ip.sp` at codes 0, 21, 42 and 63 |
| crep_* | array map of the replica node, integrating | the same from the schematic cap_array with its estimated wiring (`spice/array_wiring.spice`) and the replica node readings |
| c3_node | node 3 with the ADC load | `benches/model_ip.sp` |
| g_replica | replica node conductance while integrating | `benches/model_ip.sp`, 1 kHz |
| vos_replica | replica gm offset | 0, since chopping removes it |
| cmp_delay_ns | comparator decision after the strobe | 2 ns, from the StrongARM's 1.9 ns clock delay at tt |

The node readings follow the nodecap bench: +1 A and -1 A into the two sides of one node, with the
other filter nodes shorted differentially, and the replica integrating with its outputs held
through 100 kohm. `benches/model_op.sp` finds the operating point once, and its node voltages are
given to `benches/model_ip.sp` as nodesets, so each of the 20 operating points there converges at
once instead of taking 2 s of gmin stepping.

## 2. Model against the transistors

The command bench `model` (`python3 -m meas.model`) writes the parameter file, lets notch_cal
calibrate the model, and sweeps tones through the model around the notch at seven codes. The
notch of each sweep is compared with the transistor AC of the filter at the same code, run in
`benches/model_ip.sp` on the whole IP with the core extracted. Codes 0, 21, 42 and 63 also set
the fixed parts of the maps, and codes 10, 32 and 53 are predicted by the maps alone. The
figures below come from `signoff sim signoff/notch.toml model --corner C --samples 0`, runs
`build/model-f23` (tt), `build/model-f23-slow` and `build/model-f23-fast`, on 2026-12-24, with
the replica as F23 left it. The core is extracted and the other cells are schematic.

| Corner | fnotch_err_pct (worst of 7 codes) | Model code | Transistor code | cal_fnotch_mhz | ramp_err_pct | gm12_core / gm_unit | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.019 | 20 | 21 | 10.092 | -0.81 | 1.0004 | 34 s |
| slow | 0.034 | 14 | 14 | 9.872 | +0.62 | 0.9836 | 35 s |
| fast | 0.016 | 34 | 35 | 10.115 | -0.54 | 1.0101 | 29 s |

The transistor code is the one that the notch bench found in runs `build/notch-f23-C`
(`signoff sim signoff/notch.toml notch --corner C --samples 0`, 2026-12-24). The model's
tones and the zeros of its node equations agree within 0.022 % at every code and corner. The array maps
fit the node readings within 0.05 fF at the three corners.

Two differences are left. The replica ramp of the model over one window at code 24 differs from
the transistor replica (`benches/model_replica.sp`) by -0.81 % at tt, +0.62 % at slow and
-0.54 % at fast, so the model calibrates one code away from the transistors at tt and at fast.
The cause is not found. Gm, Vin, Vth, the leak and the node capacitance each come from their own
reading, so the difference lies in the window itself (switch timing, charge at the edges) or in
the large-signal node capacitance over the ramp. Notch depth is not compared, and the excess
phase is the schematic unit's, which misses the phase lead that the drawn core's tail wiring
adds (F18).

Two earlier versions of the array map failed. A map linear in the code missed the core readings
by 25 fF, because the drawn core's off bottom plates couple to those of the bits that are on
(about 3.7 fF a unit). A mean-field form of that coupling fitted the four codes within 0.3 fF but
missed code 32 by 1.7 % in notch frequency (`build/model-4`). The nodal map from the extracted
wire capacitors replaced both.

## 3. Planted fault

`tests/faults/replica_arrays_default_fixed.patch` drops the nfix override of both replica arrays,
so they take cap_array's default fixed part of 41.5 units in place of 31.10. The model's block
runs carry the heavier replica node into the model, which then calibrates the core light. The
row model_cal_fnotch fails at every corner, as the table below gives (a copy of the project with
the patch applied in `build/fault-src`, `signoff sim signoff/notch.toml model --corner
tt,slow,fast --samples 0`, run `build/fault-src/build/model-fault`, 2026-12-24).

| Corner | Model code | cal_fnotch_mhz | model_fnotch |
|---|---|---|---|
| tt | 10 | 11.786 | 0.019 % |
| slow | 5 | 11.661 | 0.034 % |
| fast | 22 | 11.517 | 0.016 % |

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
