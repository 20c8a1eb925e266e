model cal bench: power-up and calibration of the transistors, then the notch at the code found
*------------------------------------------------------------------------------
* model_cal.sp  Transistor calibration for the model's calibrated comparison
*------------------------------------------------------------------------------
* The same power-up and calibration as the notch bench, run by the model
* bench in its own folder, with one AC sweep around the notch at the code found.
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_stop={trelease+62/fclk}
.csparam t_clock={1/fclk}

* calibration transient at reltol 1e-3, as in the notch bench
.options reltol=1e-3

* AC-only differential source at vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
save rst_n done core5 core4 core3 core2 core1 core0 outp outn inp inn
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
* AC at the code found
*------------------------------------------------------------------------------
* The code is held by the OR gates' other inputs, and the supply ramp is
* replaced by its final level, as in the notch bench.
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
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
option reltol=1e-4

* coarse, then 41 points around the minimum
ac dec 100 4Meg 22Meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let magnitude = mag(h)
meas ac f_dip min_at magnitude
let f_low = f_dip*0.975
let f_high = f_dip*1.025
set f_low = $&f_low
set f_high = $&f_high
ac lin 41 $f_low $f_high
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h_real = real(h)
let h_imag = imag(h)
wrdata ac_cal h_real h_imag
.endc
.end
