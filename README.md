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
follows the die temperature and stands still when the temperature does. A manual code can drive
the core for bring-up, and tracking walks on from it when it is released.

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

All figures below come from one run, `signoff run signoff/notch.toml` of 2026-12-24, on the
schematic (no layout is drawn or extracted yet). The worst value over the corners (tt 1.8 V
27 C; slow ss 1.62 V -40 C; fast ff 1.98 V 85 C) is given with where it was taken. Mismatch rows
are 40 seeded runs at tt and 1.62 V.

| row | limit | worst figure | where | view |
|-----|-------|--------------|-------|------|
| function_tt: calibrated notch | 9.5 to 10.5 MHz | 10.14 MHz | tt | schematic |
| fnotch: calibrated notch | 9.5 to 10.5 MHz | 10.04 to 10.14 MHz | fast, tt | schematic |
| fnotch_mm | 9.5 to 10.5 MHz | 9.89 to 10.24 MHz | samples 4 and 15 | schematic |
| depth below the 1 MHz gain | at least 30 dB | 44.9 dB | slow | schematic |
| depth_mm | at least 30 dB | 53.2 dB | sample 15 | schematic |
| gain_1m | -1.5 to 1.5 dB | -0.29 dB | slow | schematic |
| gain_50m | -1.5 to 1.5 dB | -0.25 dB | slow | schematic |
| cal_cycles | at most 100 | 57 cycles | every corner | schematic |
| hd3, 150 mVppd at 1 MHz | at most -40 dBc | -66.4 dBc | fast | schematic |
| cmfb_pm, every node and the replica | at least 50 deg | 88.0 deg | slow | schematic |
| startup, 2 us after a 1 us ramp | 0 nodes | 0 | every corner | schematic |
| power, clock running | at most 2.5 mW | 1.99 mW | tt | schematic |
| rej_10m (stretch, project) | at least 30 dB | 34.8 dB | slow | schematic |
| fnotch_155 (stretch) | 9.5 to 10.5 MHz | 10.30 MHz | slow, 1.55 V | schematic |
| depth40 (stretch) | at least 40 dB | 44.9 dB | slow | schematic |
| noise, 1 to 50 MHz, input-referred (estimate) | none | 476 uVrms | fast | schematic |
| f_precal, mid code (information) | none | 7.66 to 10.38 MHz | slow, fast | schematic |
| gm_compression (project) | at most 0.2 % | 0.17 % | fast | schematic |
| node_match (project) | at most 10 fF | 6.7 fF | slow | schematic |
| chop_residue (project) | at most 0.25 % | 0.10 % | fast | schematic |
| cal_sequence (project) | 0 edges | 0 | tt (Icarus) | RTL |
| startup_dc (project) | 0 nodes | 0 | every corner | schematic |
| drift_cold (project), code held, -40 C | 9.5 to 10.5 MHz | 11.31 MHz, unmet | fast | schematic |
| drift_hot (project), code held, 85 C | 9.5 to 10.5 MHz | 8.91 MHz, unmet | slow | schematic |

Not built yet, and on the pending list: the real-number model (model_fnotch), the logic bench
and reset test (logic_bench, logic_reset), the controller's flow (flow_violations, flow_setup,
flow_hold), the drawn core and its extracted runs, background recalibration (which drift_cold
and drift_hot need), the crossing runs and the datasheet. At slow the DC operating point of the
whole filter converges only through ngspice's transient fallback; this is open too.

## 4. Use

Two commands do all the set-up and work:

| command     | what it does |
|-------------|--------------|
| `make sim`  | installs the Python packages that are missing, builds the controller for ngspice and the core's layout, powers the IP up from 0 V at the typical corner, calibrates it and prints the code, the notch frequency, the depth and the passband gains |
| `make test` | installs the Python packages that are missing, builds the controller and the core's layout, runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/ (the IP and the drawn core), then prints the pending list |

`bash .ci/run` installs the packages that these need and runs `make test`. Both commands use
ngspice 45, Icarus Verilog, Verilator (through ngspice's vlnggen) and Magic with the SKY130 PDK
as installed on the machine, and .ci/run stops at once if one of them is missing. Other runs are
make targets: `make crossings` runs the crossing corners, and `make layout-png` draws the layout
picture again with KLayout's Python module.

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
| layout/        | core.tcl, the resonator core drawn with Magic's device generators, and plot.py for its picture |
| benches/       | ngspice testbenches, the d_cosim wrapper of the controller and the power-up harness |
| meas/          | measurement code run after the benches (notch, tracking, spurs, harmonic distortion, phase margin) |
| tests/         | pytest tests of the measurement code; cases/ holds inputs written for them, faults/ the planted faults |
| signoff/       | sign-off configurations of the IP and the drawn core, the locked limits and the pending list |
| crossings/     | configuration of the crossing corners, which includes the IP's own |
| doc/           | design review, design failures, crossing runs and the layout picture |
