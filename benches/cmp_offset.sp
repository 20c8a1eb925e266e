cmp_offset bench: comparator threshold on a floating array, decision time, kickback and supply charge
*------------------------------------------------------------------------------
* cmp_offset.sp  Comparator offset, decision time and kickback
*------------------------------------------------------------------------------
.csparam supply={vdd}
.options reltol=1e-4

* supply, common mode
vdd  vdd  0 {vdd}
vcmp vddc 0 {vdd}
vcm  vcm  0 {vdd/2}

*------------------------------------------------------------------------------
* Comparator on the replica node
*------------------------------------------------------------------------------
* Each input carries the rest of a replica node (arrays, wiring and gm output,
* 2.0 pF with the comparator) and floats from just before each strobe until the
* decision is latched, as in a calibration trial, so that the threshold carries
* the kickback onto that node.
.param carray=1.9p
cap inp 0 {carray}
can inn 0 {carray}

xdstrobe vdd 0 strobe strobe_b dbuf
xcmp vddc 0 inp inn strobe_b cmp strongarm
ccmp cmp 0 5f

* Hold levels vcm +- (ofs + trial)/2
vtrial trial 0 0
eholdp holdp 0 poly(3) vcm 0 ofs 0 trial 0 0 1 0.5 0.5
eholdn holdn 0 poly(3) vcm 0 ofs 0 trial 0 0 1 -0.5 -0.5
vconnect connect 0 1
shp inp holdp connect 0 hold_switch
shn inn holdn connect 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

*------------------------------------------------------------------------------
* Threshold search
*------------------------------------------------------------------------------
* A bench SAR moves ofs between strobes, down after a decision of 1 and up
* after a 0, by search_step at the first strobe and half as much at each one
* after, in the second half of the strobe's low time.
.param search_step=3m search_start=100n search_period=40n search_strobes=15
.csparam search_start={search_start}
.csparam search_period={search_period}
.csparam search_strobes={search_strobes}
vstrobe strobe 0 0
vstep step 0 0
.param search_cap=1n
cofs ofs 0 {search_cap}
rofs ofs 0 1e12
bofs 0 ofs i = v(step) > 0.5 ? search_cap / (0.25 * search_period) * search_step
+ * pow(2, -floor((time - search_start) / search_period))
+ * (v(cmp) > 0.5 * vdd ? -1 : 1) : 0

*------------------------------------------------------------------------------
* Input capacitance in reset
*------------------------------------------------------------------------------
* A second comparator, held in reset, and the core's dummy are read by AC from
* vcm, so that the dummy's copy of the input pair can be checked.
vcin  cin  0 dc {vdd/2} ac 1
vdin  din  0 dc {vdd/2} ac 1
xcin  vdd 0 cin cin 0 qcin strongarm
xdin  vdd 0 din din cmp_dummy

.control
set supply_v = $&supply
let half = supply / 2

ac lin 1 1Meg 1Meg
let cin_ff = -imag(i(vcin)) / (2 * pi * 1e6) / 2 * 1e15
let dummy_cin_ff = -imag(i(vdin)) / (2 * pi * 1e6) / 2 * 1e15
let dummy_diff_ff = dummy_cin_ff - cin_ff
print cin_ff dummy_cin_ff dummy_diff_ff

*------------------------------------------------------------------------------
* Threshold
*------------------------------------------------------------------------------
let strobe_width = search_period / 2
let step_delay = search_start + 0.6 * search_period
let step_width = 0.25 * search_period - 200e-12
let search_stop = search_start + (search_strobes + 0.5) * search_period
let float_start = search_start - 5e-9
let float_width = 5e-9 + 0.55 * search_period
set strobe_t0 = $&search_start
set strobe_width = $&strobe_width
set strobe_period = $&search_period
set step_t0 = $&step_delay
set step_width = $&step_width
set stop_time = $&search_stop
set float_t0 = $&float_start
set float_width = $&float_width
alter @vstrobe[pulse] = [ 0 $supply_v $strobe_t0 100p 100p $strobe_width $strobe_period ]
alter @vstep[pulse] = [ 0 1 $step_t0 100p 100p $step_width $strobe_period ]
alter @vconnect[pulse] = [ 1 0 $float_t0 100p 100p $float_width $strobe_period ]
save ofs cmp inp inn
tran 0.2n $stop_time 0 1n
let offset_mv = ofs[length(ofs) - 1] * 1e3
set offset_mv = $&offset_mv

* the same search with the inputs held, which leaves out the kickback
alter @vconnect[pulse] = [ 1 1 0 100p 100p 1 2 ]
tran 0.2n $stop_time 0 1n
let held_mv = ofs[length(ofs) - 1] * 1e3
let offset_mv = $offset_mv
let kick_offset_uv = (offset_mv - held_mv) * 1e3
alter @vconnect[pulse] = [ 1 0 $float_t0 100p 100p $float_width $strobe_period ]
print offset_mv held_mv kick_offset_uv

*------------------------------------------------------------------------------
* Decision at 0.2 mV either side of the threshold
*------------------------------------------------------------------------------
* The input alternates about the sample's own threshold, so that the output
* flips at every strobe. The delays run from the strobe at the buffer input,
* as notch_cal drives it, to ck at the tail and to cmp.
let trial_level = $offset_mv * 1e-3
let trial_high = trial_level + 0.2e-3
let trial_low = trial_level - 0.2e-3
let trial_period = 2 * search_period
let trial_t0 = search_start - 0.3 * search_period
let trial_width = search_period - 200e-12
let trial_stop = search_start + 6.5 * search_period
set trial_high = $&trial_high
set trial_low = $&trial_low
set trial_period = $&trial_period
set trial_t0 = $&trial_t0
set trial_width = $&trial_width
set trial_stop = $&trial_stop
alter @vstep[pulse] = [ 0 0 1 100p 100p 1n 2 ]
alter @vtrial[pulse] = [ $trial_low $trial_high $trial_t0 100p 100p $trial_width $trial_period ]
save ofs cmp inp inn strobe xcmp.ck i(vcmp)
tran 0.05n $trial_stop 0 0.1n

let delay_sum = 0
let delay_max = 0
let ck_max = 0
let wrong = 0
let kick_cm = 0
let kick_dm = 0
let k = 2
while k < 6
  let t_strobe = search_start + k * search_period
  meas tran t_ck when v(xcmp.ck)=$&half rise=1 td=$&t_strobe
  meas tran t_cmp when v(cmp)=$&half cross=1 td=$&t_strobe
  let delay = t_cmp - t_strobe
  let ck_delay = t_ck - t_strobe
  let delay_sum = delay_sum + delay
  if delay > delay_max
    let delay_max = delay
  end
  if ck_delay > ck_max
    let ck_max = ck_delay
  end

  * expected decision: high after a trial above the threshold (even strobes)
  let t_read = t_strobe + 0.5 * search_period - 1e-9
  meas tran level find v(cmp) at=$&t_read
  let odd = k - 2 * floor(k / 2)
  if odd = 0
    let wrong = wrong + (level lt half)
  else
    let wrong = wrong + (level gt half)
  end

  * input step from just before ck to the decision, most of it after the latch
  * has tipped
  let t_before = t_ck - 0.2e-9
  meas tran cm_before find v(inp) at=$&t_before
  meas tran cn_before find v(inn) at=$&t_before
  meas tran cm_after find v(inp) at=$&t_cmp
  meas tran cn_after find v(inn) at=$&t_cmp
  let step_cm = ((cm_after + cn_after) - (cm_before + cn_before)) / 2
  let step_dm = (cm_after - cn_after) - (cm_before - cn_before)
  if abs(step_cm) > kick_cm
    let kick_cm = abs(step_cm)
  end
  if abs(step_dm) > kick_dm
    let kick_dm = abs(step_dm)
  end
  let k = k + 1
end
let decision_ns = delay_max * 1e9
let ck_delay_ns = ck_max * 1e9
let wrong_decisions = wrong
let kick_cm_mv = kick_cm * 1e3
let kick_dm_uv = kick_dm * 1e6
print decision_ns ck_delay_ns wrong_decisions kick_cm_mv kick_dm_uv

* supply charge over two strobes, then the current at one decision each 200 ns
let t_from = search_start + 2 * search_period
let t_to = search_start + 4 * search_period
meas tran charge integ i(vcmp) from=$&t_from to=$&t_to
let charge_fc = -charge / 2 * 1e15
let current_ua = charge_fc * 1e-15 / 200e-9 * 1e6
print charge_fc current_ua
.endc
.end
