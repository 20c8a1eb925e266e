<!--
  README.md  Self-tuning 10 MHz notch filter IP for SKY130
-->
# floatless-notch

## 1. The IP

floatless-notch is a self-tuning continuous-time notch filter for SKY130. It rejects a fixed
10 MHz interferer in a receiver baseband ahead of the ADC. The filter is a fully differential
Gm-C biquad on the three-node notch network of Prodanov ("Robust high-pass and notch Gm-(grounded)
C biquads: how many different topologies are there?", section 4.1). Only grounded MIM capacitors
are used, g11 = g22 = 0 and g23 = g32 = 0, and the poles and zeros share g12, g21, C1 and C2, so
the notch depth does not rest on a matched cancellation. The output is node 3, where the ADC
input capacitance is part of C3.

At start-up a replica integrator (one transconductor unit charging a copy of the C1 and C2
arrays over two clock periods, chopped at the middle edge) is compared with a reference by a
StrongARM comparator, and a 6-bit SAR controller sets the code of the C1 and C2 arrays so that
w0 T = 2 pi. The core then holds its code in a register of its own while the replica keeps
running in the background. Each tracking decision compares the replica at the core code and at
the code above, and the core steps by one unit only when both point the same way, so the notch
follows the die temperature. Device noise enters each decision, so a die whose replica crossing
lies close to a code edge steps back and forth between the two adjacent codes even at constant
temperature. A manual code can drive the core for bring-up, and tracking walks on from it when
it is released.

```
               +---------------------------- biquad ---------------------------+
  inp/inn ---->| gin (3) --> node 3 <-- g33 (3, input on node 3)                |--> outp/outn
  50 ohm       |               |  ^                                            |    ADC, 200 fF
  differential |        g31 (5)|  |g13 (1)                                     |
               |               v  |                                            |
               |   +------------- core -----------------------+               |
               |   |  node 1 --g21 (1)--> node 2 --g12 (1)--> node 1           |
               |   |  C1 array (6 bit)         C2 array (6 bit)|               |
               |   +--------------------------^----------------+               |
               +------------------------------|--------------------------------+
                                              | core_code[5:0]
  clk 20 MHz --> notch_cal (SAR, tracking) <-- cmp -- strongarm <-- replica (gm1, arrays, chop)
  rst_n      -->  rep_rst inen chop strobe done            <-- refgen (Vth/Vin = 44.167/7)
  track_en, ovr_en, ovr_code[5:0] -->        rep_code[5:0] --> replica arrays
  iref 10 uA --> bias (vbn vbnc vbp vbpc, vcm = vdd/2)
```

The datasheet, floatless-notch: self-tuning 10 MHz notch filter IP, in the doc folder, gives the
pins, operating conditions, characteristics and typical curves.

## 2. Ports

The analog top level, the subcircuit notch in spice/notch.spice, has the ports below. The
controller notch_cal drives its code and replica controls from the digital side.

| port | direction | meaning |
|------|-----------|---------|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode at vcm |
| outp, outn | out | differential output (node 3), to an ADC of 200 fF a side |
| iref | in | 10 uA reference current into the bias cell |
| vcm | out | common-mode level, vdd/2 |
| core0 to core5 | in | code of the C1 and C2 arrays, from core_code |
| rep0 to rep5 | in | code of the replica arrays, from rep_code |
| rep_rst, chop, inen | in | replica precharge, chop and input window, from notch_cal |
| strobe | in | comparator strobe, from notch_cal |
| cmp | out | comparator decision, latched to a full rail |

The controller's ports are listed in the next table. The mode inputs are synchronised inside.

| port | direction | width | meaning |
|------|-----------|-------|---------|
| clk | in | 1 | 20 MHz clock |
| rst_n | in | 1 | asynchronous reset, low active; start-up calibration begins on its release |
| cmp | in | 1 | comparator decision |
| track_en | in | 1 | while high after start-up, the replica runs in the background and the core code steps by one unit at most for each pair of decisions |
| ovr_en | in | 1 | while high, the core code is ovr_code; on release, tracking goes on from it |
| ovr_code | in | 6 | manual core code, stable before ovr_en rises and until it falls |
| core_code | out | 6 | code of the C1 and C2 arrays |
| rep_code | out | 6 | code of the replica arrays: SAR trials, then the core code and the code above |
| rep_rst, chop, inen, strobe | out | 1 each | replica and comparator sequence, registered edges |
| done | out | 1 | high once the start-up calibration has loaded the core |

One tracking step takes 12 cycles (600 ns), because the first decision after any change of the
core code is discarded, so a walk of 8 codes takes 4.8 us.

## 3. Results

The figures below come from the whole run of CI on 2026-12-24 (`bash .ci/run` on a clean
clone of commit 21cdd98, which runs `make test`) unless the run column names another. In every row of the IP
the resonator core is simulated from its extracted layout and the other cells from their
schematics, which the view column calls extracted. Rows of blocks that do not hold the core
are schematic or RTL. The worst value over the corners (tt 1.8 V 27 C; slow ss 1.62 V -40 C;
fast ff 1.98 V 85 C) is given with where it was taken, and mismatch rows are 40 seeded runs at
tt and 1.62 V.

| row | limit | worst figure | where | view | run |
|-----|-------|--------------|-------|------|-----|
| function_tt: calibrated notch | 9.5 to 10.5 MHz | 9.946 MHz | tt | extracted | CI |
| fnotch: calibrated notch | 9.5 to 10.5 MHz | 9.871 to 10.018 MHz | slow, fast | extracted | CI |
| fnotch_mm | 9.5 to 10.5 MHz | 9.755 to 10.110 MHz | samples 15 and 2 | extracted | CI |
| depth below the 1 MHz gain | at least 30 dB | 43.2 dB | slow | extracted | CI |
| depth_mm | at least 30 dB | 48.6 dB | sample 25 | extracted | CI |
| gain_1m | -1.5 to 1.5 dB | -0.32 dB | slow | extracted | CI |
| gain_50m | -1.5 to 1.5 dB | -0.27 dB | slow | extracted | CI |
| cal_cycles | at most 100 | 57 cycles | every corner | extracted | CI |
| hd3, 150 mVppd at 1 MHz | at most -40 dBc | -67.6 dBc | fast | extracted | CI |
| cmfb_pm, every node and the replica | at least 50 deg | 88.0 deg | slow | schematic | CI |
| startup, at the first fall of rep_rst | 0 checks over | 0 | every corner | extracted | CI |
| power, clock running | at most 2.5 mW | 1.98 mW | tt | extracted | CI |
| depth40 (stretch) | at least 40 dB | 43.2 dB | slow | extracted | CI |
| fnotch_155 (stretch) | 9.5 to 10.5 MHz | 9.744 MHz | slow, 1.55 V | extracted | CI |
| noise, 1 to 50 MHz, input-referred (estimate) | none | 477 uVrms | fast | extracted | CI |
| f_precal, mid code (information) | none | 7.70 to 10.39 MHz | slow, fast | extracted | CI |
| area of the drawn core | none | 101,900 um2 | | layout | CI |
| rej_10m (stretch, project) | at least 30 dB | 35.1 dB | slow | extracted | CI |
| drift_cold (project), tracking, -40 C | 9.5 to 10.5 MHz | 9.871 MHz | slow | extracted | CI |
| drift_hot (project), tracking, 85 C | 9.5 to 10.5 MHz | 9.941 MHz | slow | extracted | CI |
| track_walk (project) | 0 steps | 0 | every corner | extracted | CI |
| track_hold (project) | 0 steps | 0 | every corner | extracted | CI |
| drift_cold_walk, drift_hot_walk (project) | 0 steps | 0 | every corner | extracted | CI |
| cal_spur (project), no input | at most -60 dBc | -63.4 dBc | fast, sample 1 | extracted | CI |
| gm_compression (project) | at most 0.2 % | 0.19 % | fast | schematic | CI |
| node_match (project) | at most 10 fF | 4.4 fF | slow | extracted | CI |
| chop_residue (project) | at most 0.25 % | 0.09 % | fast | schematic | CI |
| cal_sequence (project) | 0 edges | 0 | Icarus | RTL | CI |
| startup_dc (project) | 0 nodes | 0 | every corner | extracted | CI |
| core f0 at code 24 (core configuration) | 9.5 to 10.5 MHz | 9.984 MHz | tt | extracted | CI |
| model_fnotch: model against the transistors, same code | at most 2 % | 0.034 % | slow | model, extracted | CI |
| model_cal_fnotch (project): model after notch_cal | 9.5 to 10.5 MHz | 9.873 MHz | slow | model | CI |
| logic_bench: controller around the model | 0 failures | 0 | Icarus | RTL, model | CI |
| logic_reset: outputs unknown after reset | 0 outputs | 0 | Icarus | RTL | CI |
| flow_violations: routed controller, DRC and antenna | 0 | 0 | routed | gates | CI |
| flow_setup: worst setup slack, 5 % derate | at least 0 ns | 33.72 ns | slow | gates | CI |
| flow_hold: worst hold slack, 5 % derate | at least 0 ns | 0.138 ns | fast | gates | CI |

The drawn core passes its own sign-off (`signoff run signoff/core.toml`, SIGNOFF PASS in the
same run): no DRC error in the kit's KLayout deck or in Magic, LVS matched on 374 devices and
17 ports, 3756 fF of extracted wiring, and its planted fault (two bit switches exchanged in
every array) caught by LVS. The layout is drawn by layout/core.tcl with Magic's device
generators (`make layout`), and its picture is doc/core_layout.png (`make layout-png`).

The crossing corners (slow against fast transistors, supplies and passives crossed) ran once
outside CI, on 2026-12-24 with `make crossings JOBS=6` on the sources of commit 5b616e8, before
the devices were written as drawn in stage 4 (Crossing runs, section 1). In that run every row
of the notch, hd3, cmfb and startup benches was met at all six, with the notch at 9.84 to
10.11 MHz; its figures and the margins left are in Crossing runs, sections 2 and 3. The
crossing corners have not been run on the stage 4 sources, nor the track and drift benches at
them.

The whole CI run of commit 21cdd98 took 22 minutes 11 seconds on 8 cores, and the table above
is that run's. Stage 4 has not yet been written into it. The whole CI run of commit a021506
(stage 4, `bash .ci/run` on a clean clone with an empty HOME, 2026-12-25, core extracted)
ended SIGNOFF PASS for core and SIGNOFF OPEN for notch after 112 minutes 26 seconds on 8 cores,
on a machine about three times slower than that of the 22-minute run (a pure Python loop took
3.2 s against 1.8 s there) and with the six drift runs of a `signoff sim` beside it for its
last 38 minutes. Every binding row of the specification was met. Over 20 seeded samples at 1.62 V a
corner, that run gives:

| corner | calibrated notch, mean and sigma | worst rejection at 10.000 MHz | worst passband gain | largest node common mode |
|---|---|---|---|---|
| tt | 9.995 MHz, 0.81 % | 33.8 dB (sample 19, 9.842 MHz) | -0.37 dB at 1 MHz, -0.31 dB at 50 MHz (sample 11) | 66 mV (sample 15) |
| slow | 10.191 MHz, 1.79 % | 21.5 dB (sample 15, 10.634 MHz) | -0.87 dB at 1 MHz, -0.92 dB at 50 MHz (sample 11) | 100 mV (sample 15) |
| fast | 9.913 MHz, 0.80 % | 31.4 dB (sample 19, 9.794 MHz) | -0.31 dB at 1 MHz, -0.12 dB at 50 MHz (sample 11) | 53 mV (sample 15) |

Over all 40 samples at tt the mean is 9.974 MHz, the sigma 0.80 % and the worst rejection
31.8 dB (sample 25, 9.802 MHz). The passband and common-mode rows now hold in every sample,
since the bias cell's load-gate replica is four times its old area (Design failures, F38).
Still missed, and on the pending list with their figures: rej_10m_mm at slow and in some dies at
tt, rej_10m_33 at slow, fnotch_sigma (1.79 % at slow against 0.5 %), track_walk and track_hold
at slow in the noiseless track bench, where start-up decides its last bit on the edge of a code
step (F39, F42), and the drift rows, whose walking runs stopped at the bench's 20-minute
time-out (F40). The samples run at tt and fast held 30 dB at 10.000 MHz, but the same spread
between the core and the replica also leaves some dies at tt under 30 dB, and a die at tt and
1.62 V was seen to fail. The commits after it give the track bench 40 minutes and the drift
benches 60 and otherwise change only the pending list and the docs; no whole CI run followed
them. The drift benches alone on those sources
(`signoff sim signoff/notch.toml drift_cold drift_hot --corner tt,slow,fast --samples 0`,
2026-12-25, core extracted) met every drift row but drift_cold_walk at fast, where the walk
ends with a step to 46 and back to 45 (F43). Without mismatch the notch lands at 9.930, 10.148
and 9.926 MHz at tt, slow and fast with depths of 53.7, 42.1 and 53.5 dB, power is 2.04 mW at
tt, and node_match is 3.43 fF at worst. The model rows of that run, at tt, slow and fast:
model_fnotch 0.015, 0.045 and 0.023 %; model_cal_fnotch 9.930, 9.995 and 9.926 MHz;
model_cal_match 0.004, 1.51 and 0.004 % (at slow the model calibrates one code away from the
transistors); core_gm_match 0.052, 0.083 and 0.051 %; ramp_match 0.138, 0.264 and 0.202 %. The
notch samples were made cheaper for that run (F41): the node common modes come from the AC
sweep's own operating point, a sample leaves out the mid-code sweep that only f_precal reads,
and the calibration transient keeps ngspice's usual trtol of 7, which moved 5 of the 20 slow
samples by one code. CI on 8 cores still takes far over 30 minutes on this machine.

The model rows compare the real-number model with the transistor AC of the whole IP at seven
codes, and its parameters come from block runs at the same corner (Real-number model of the
notch filter, sections 1 and 2). The controller's rows run in Icarus and in the kit's
OpenROAD flow for sky130_fd_sc_hd at its slow and fast corners. Of the pending rows,
dc_convergence stands after three recorded attempts (F13), and fnotch_sigma and rej_10m_33
after the three of F37. The benches start the DC operating point from a map of node levels,
and every notch run without mismatch at 1.62 V and above converges without the fallback, but
18 of the 40 samples at tt, 18 of the 20 at slow and one at fast still converge only through
ngspice's transient fallback. The replica is not drawn, so the wiring of its node and of its
arrays' bottom plates is an estimate that stands for a copy of the core's. Not run on the
stage 4 sources: `make mismatch`, `make accuracy` (the accuracy bench ran only without
mismatch, F39; `make accuracy CORNERS=slow,tt SAMPLES=10` was started on 2026-12-25 and
stopped after 25 minutes, its slow runs still in their port sweeps with every operating point
falling back, so no table was written), `make crossings` with the track and drift benches at the crossing corners,
`make plots` (the datasheet's tables and plots are those of commit 21cdd98) and
`make model-records`.

## 4. Use

Two commands do all the set-up and work:

| command     | what it does |
|-------------|--------------|
| `make sim`  | installs the Python packages that are missing, builds the controller for ngspice and the core's layout, powers the IP up from 0 V at the typical corner, calibrates it and prints the code, the notch frequency, the depth and the passband gains |
| `make test` | installs the Python packages that are missing, builds the controller and the core's layout, runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/ (the IP and the drawn core), then prints the pending list |

`bash .ci/run` installs the packages that these need and runs `make test`. Both commands use
ngspice 45, Icarus Verilog, Verilator (through ngspice's vlnggen) and Magic with the SKY130 PDK
as installed on the machine, and .ci/run stops at once if one of them is missing. Other runs are
make targets: `make crossings` runs the crossing corners, `make model-records` the model's long
records, `make plots SIGNOFF_BUILD=DIR` the datasheet's plots and tables from a whole sign-off,
`make logic` and `make flow` the controller's bench and flow alone, and `make layout-png` and
`make flow-png` the pictures of the core and of the routed controller.

The project needs the sign-off tool `signoff` on the path. It judges every locked row of the specification at the corners and
over the mismatch set, and the drawn core's DRC, LVS and extracted row. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (signoff/pending), which `make test` prints.

## 5. Layout of the project

The table below lists where each part lives.

| folder         | contents |
|----------------|----------|
| spice/         | one cell a file: leaf cells (ota, cmfb, cmfb1, bias, cap_array, refgen, replica_sw, strongarm, cmp_dummy, dbuf) and levels that only wire leaves (gm1, gm3, gm5, core, biquad, replica, notch) |
| rtl/           | notch_cal.sv, the calibration and tracking controller |
| model/         | real-number model of the biquad, replica and comparator, and its benches |
| flow/          | OpenROAD flow of notch_cal (configuration, constraints, slack report, picture) |
| plots/         | configuration and deck of the datasheet's calibration waveform |
| layout/        | core.tcl, the resonator core drawn with Magic's device generators, and plot.py for the pictures of the core and of the routed controller |
| benches/       | ngspice testbenches, the d_cosim wrapper of the controller and the power-up harness |
| meas/          | measurement code run after the benches (notch, tracking, spurs, harmonic distortion, phase margin) |
| tests/         | pytest tests of the measurement code; cases/ holds inputs written for them, faults/ the planted faults |
| signoff/       | sign-off configurations of the IP and the drawn core, the locked limits and the pending list |
| crossings/     | configuration of the crossing corners, which includes the IP's own |
| doc/           | datasheet and its plots (plots.py), design review, design failures, crossing runs, model records |
