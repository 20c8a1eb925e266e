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
w0 T = 2 pi.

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
                                              | code[5:0]
  clk 20 MHz --> notch_cal (SAR) <-- cmp -- strongarm <-- replica (gm1, arrays, chop)
  rst_n      -->  rep_rst inen chop strobe done          <-- refgen (Vth/Vin = 44/7)
  iref 10 uA --> bias (vbn vbnc vbp vbpc, vcm = vdd/2)
```

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up and work:

| command     | what it does |
|-------------|--------------|
| `make sim`  | builds the controller for ngspice, powers the IP up from 0 V at the typical corner, calibrates it and prints the code, the notch frequency, the depth and the passband gains |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/, then prints the pending list |

`bash .ci/run` installs the packages that these need and runs `make test`.

The sign-off tool `signoff` must be installed (it is on the project's machines as
/usr/local/bin/signoff). It judges every locked row of the specification at the corners and
over the mismatch set. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the pending list (signoff/pending), which `make test` prints.

## 4. Layout of the project

The table below lists where each part lives.

| folder         | contents |
|----------------|----------|
| spice/         | one cell a file: leaf cells (ota, cmfb, cmfb1, bias, cap_array, refgen, replica_sw, strongarm, cmp_dummy, dbuf) and levels that only wire leaves (gm1, gm3, gm5, core, biquad, replica, notch) |
| rtl/           | notch_cal.sv, the SAR calibration controller |
| benches/       | ngspice testbenches, the d_cosim wrapper of the controller and the power-up harness |
| meas/          | measurement code run after the benches (notch, harmonic distortion, phase margin) |
| tests/         | pytest tests of the measurement code; cases/ holds inputs written for them |
| signoff/       | sign-off configuration, the locked limits and the pending list |
| doc/           | design review and design failures |
