notch bench: power-up, calibration, then AC at the code found and at the mid code
*------------------------------------------------------------------------------
* notch.sp  Calibrated notch frequency, depth and passband gains
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_stop={trelease+62/fclk}
.csparam t_clock={1/fclk}
* 1 in a mismatch sample, where the kit's mismatch switch is on
.csparam mismatch_on={MC_MM_SWITCH}

* The calibration transient runs at reltol 1e-3, and the AC analyses return
* to the project's 1e-4 before their operating points. Against 1e-4 for the
* whole run, 41 of the 43 runs at tt, slow, fast and the 40 samples found the
* same code, and samples 24 and 33 found one unit less, their last decision
* lying within the solver's error of the threshold.
.options reltol=1e-3

* AC-only differential source at vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
save rst_n done core5 core4 core3 core2 core1 core0 outp outn inp inn vcm vdd
+ xdut.xfilter.n1p xdut.xfilter.n1n xdut.xfilter.n2p xdut.xfilter.n2n xdut.repp xdut.repn
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device (here the
* controller) is present; xtrtol keeps its usual 7. At tt and slow the
* transient took 114 and 118 s against 150 and 166 s, with the same code, the
* same end of calibration and the node common modes within 0.04 mV. Over 20
* samples at slow, 5 found a code one unit away from trtol 1, their last
* decision lying on the edge of a code step (failure notes F39, F41).
set xtrtol=7
tran 0.5n $&t_stop 0 2n

*------------------------------------------------------------------------------
* Calibration result
*------------------------------------------------------------------------------
let half = supply / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = floor((t_done - t_release) / t_clock + 0.5)
echo "cal_cycles = $&cal_cycles"

let last = length(time) - 1
let b5 = core5[last] gt half
let b4 = core4[last] gt half
let b3 = core3[last] gt half
let b2 = core2[last] gt half
let b1 = core1[last] gt half
let b0 = core0[last] gt half
let code_found = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0
echo "code_found = $&code_found"

*------------------------------------------------------------------------------
* Node common modes at the end of calibration
*------------------------------------------------------------------------------
let reference = v(vcm)[last]
let cm1 = (v(xdut.xfilter.n1p)[last] + v(xdut.xfilter.n1n)[last]) / 2 - reference
let cm2 = (v(xdut.xfilter.n2p)[last] + v(xdut.xfilter.n2n)[last]) / 2 - reference
let cm3 = (v(outp)[last] + v(outn)[last]) / 2 - reference
let cmr = (v(xdut.repp)[last] + v(xdut.repn)[last]) / 2 - reference
let cm_cal_mv = 1000 * max(max(abs(cm1), abs(cm2)), max(abs(cm3), abs(cmr)))
echo "cm_cal_mv = $&cm_cal_mv"
set cm_cal = $&cm_cal_mv

*------------------------------------------------------------------------------
* AC at the code found, then at the mid code
*------------------------------------------------------------------------------
* alter keeps the parsed circuit, so every mismatch draw of the transient stays.
* Each analysis starts a new plot, so the levels are carried in variables.
set supply_v = $&supply
let v5 = supply * b5
set hold5 = $&v5
let v4 = supply * b4
set hold4 = $&v4
let v3 = supply * b3
set hold3 = $&v3
let v2 = supply * b2
set hold2 = $&v2
let v1 = supply * b1
set hold1 = $&v1
let v0 = supply * b0
set hold0 = $&v0
alter vh5 dc = $hold5
alter vh4 dc = $hold4
alter vh3 dc = $hold3
alter vh2 dc = $hold2
alter vh1 dc = $hold1
alter vh0 dc = $hold0
alter vhrst dc = $supply_v
* Where the operating point falls back to a pseudo-transient, it follows each
* source's waveform, so the supply ramp is replaced by a steady level.
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
option reltol=1e-4

* 200 points a decade: read again at every second point of the 46 sweeps of a
* whole sign-off at 400, the notch moved by 42 Hz and the depth by 0.02 dB.
* keepopinfo keeps the sweep's operating point as a plot of its own, so the
* node common modes below are read from it: a separate op before the sweep
* solved the same circuit again, and took about a tenth of the run at tt.
option keepopinfo
ac dec 200 100k 100Meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h_real = real(h)
let h_imag = imag(h)
wrdata ac_found.txt h_real h_imag

*------------------------------------------------------------------------------
* Node common modes at the operating point of the AC analysis
*------------------------------------------------------------------------------
setplot previous
let reference = v(vcm)
let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n)) / 2 - reference
let cm2 = (v(xdut.xfilter.n2p) + v(xdut.xfilter.n2n)) / 2 - reference
let cm3 = (v(outp) + v(outn)) / 2 - reference
let cmr = (v(xdut.repp) + v(xdut.repn)) / 2 - reference
let cm_ac_mv = 1000 * max(max(abs(cm1), abs(cm2)), max(abs(cm3), abs(cmr)))
* A solver that lost the supply would read every node at vcm = 0 as settled.
if abs(v(vdd) - supply) gt 0.001
  let cm_ac_mv = 9999
end
echo "cm_ac_mv = $&cm_ac_mv"
let node_cm_mv = max($cm_cal, cm_ac_mv)
echo "node_cm_mv = $&node_cm_mv"

*------------------------------------------------------------------------------
* AC at the mid code, for the notch before calibration
*------------------------------------------------------------------------------
* Only the runs without mismatch give f_precal, an information row. A mismatch
* sample leaves this sweep out and writes mid_code_skipped.txt in its place,
* since its operating point took about 40 % of such a run where ngspice fell
* back to its pseudo-transient (failure note F41).
if mismatch_on eq 0
  alter vh5 dc = $supply_v
  alter vh4 dc = 0
  alter vh3 dc = 0
  alter vh2 dc = 0
  alter vh1 dc = 0
  alter vh0 dc = 0
  ac dec 200 100k 100Meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let h_real = real(h)
  let h_imag = imag(h)
  wrdata ac_mid.txt h_real h_imag
else
  echo "the mid code sweep is left out in a mismatch sample" > mid_code_skipped.txt
end
.endc
.end
