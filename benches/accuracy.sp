accuracy bench: calibration as in the notch bench, then each error term of the notch in the same run
*------------------------------------------------------------------------------
* accuracy.sp  Error terms of the calibrated notch frequency
*------------------------------------------------------------------------------
* The calibration transient and the AC at the code found are those of the notch
* bench, line for line, so that a mismatch sample draws the same devices and
* finds the same code. Every probe below draws no mismatch and is idle (zero
* current, 1 Tohm) until the notch AC is written.
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_stop={trelease+62/fclk}
.csparam t_clock={1/fclk}
.options reltol=1e-3

* AC-only differential source at vcm
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

*------------------------------------------------------------------------------
* Probes
*------------------------------------------------------------------------------
* differential AC current ports: core nodes 1 and 2, replica node and replica
* gm input, with node 3 shorted across while they are read
i1p 0 xdut.xfilter.n1p dc 0 ac 0
i1n 0 xdut.xfilter.n1n dc 0 ac 0
i2p 0 xdut.xfilter.n2p dc 0 ac 0
i2n 0 xdut.xfilter.n2n dc 0 ac 0
irp 0 xdut.repp dc 0 ac 0
irn 0 xdut.repn dc 0 ac 0
igp 0 xdut.xrep.gin_p dc 0 ac 0
ign 0 xdut.xrep.gin_n dc 0 ac 0
rs3 outp outn 1e12

* The integrating replica has no DC path at its outputs, so resistors hold them
* at vcm for the AC analyses. For the comparator, switches of 1 ohm set them to
* vcm +- ofs/2 and let them float from just before each strobe until the
* decision is latched, as the replica array floats in a calibration trial, so
* that the threshold carries the comparator's kickback onto that node.
eholdp holdp 0 poly(2) vcm 0 ofs 0 0 1 0.5
eholdn holdn 0 poly(2) vcm 0 ofs 0 0 1 -0.5
rhp xdut.repp holdp 1e12
rhn xdut.repn holdn 1e12
vconnect connect 0 0
shp xdut.repp holdp connect 0 hold_switch
shn xdut.repn holdn connect 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* Vin taps shorted, so the integrating gm sees no input at DC
rvin xdut.vinp xdut.vinn 1e12

* Threshold search
* A bench SAR moves ofs between strobes, down after a decision of 1 and up
* after a 0, by search_step at the first strobe and half as much at each one
* after. The steps fall in the second half of the strobe's low time, while the
* comparator is in reset and its latch holds the decision.
.param search_step=3m search_start=100n search_period=40n search_strobes=15
.csparam search_start={search_start}
.csparam search_period={search_period}
.csparam search_strobes={search_strobes}
vstep step 0 0
.param search_cap=1n
cofs ofs 0 {search_cap}
rofs ofs 0 1e12
bofs 0 ofs i = v(step) > 0.5 ? search_cap / (0.25 * search_period) * search_step
+ * pow(2, -floor((time - search_start) / search_period))
+ * (v(cmp) > 0.5 * vdd ? -1 : 1) : 0

.control
save rst_n done core5 core4 core3 core2 core1 core0 outp outn inp inn
+ xdut.repp xdut.repn xdut.xcmp.ck cmp rep5 rep4 rep3 rep2 rep1 rep0
+ xdut.vthp xdut.vinp xdut.vinn xdut.vthn xdut.xfilter.n1p xdut.xfilter.n1n
+ xdut.xfilter.n2p xdut.xfilter.n2n xdut.xrep.gin_p xdut.xrep.gin_n
* as in the notch bench (failure note F41)
set xtrtol=7
tran 0.5n $&t_stop 0 2n
* the threshold search below keeps ngspice's own trtol of 1
unset xtrtol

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

* replica trials and ladder levels
set wr_singlescale
set wr_vecnames
let vrep = v(xdut.repp) - v(xdut.repn)
let ck = v(xdut.xcmp.ck)
let decision = v(cmp)
let done_level = v(done)
let vth = v(xdut.vthp) - v(xdut.vthn)
let vin = v(xdut.vinp) - v(xdut.vinn)
wrdata cal.txt vrep ck decision done_level rep5 rep4 rep3 rep2 rep1 rep0 vth vin
unset wr_singlescale
unset wr_vecnames

*------------------------------------------------------------------------------
* AC at the code found, as in the notch bench
*------------------------------------------------------------------------------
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

ac dec 200 100k 100Meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h_real = real(h)
let h_imag = imag(h)
wrdata ac_found.txt h_real h_imag

*------------------------------------------------------------------------------
* Port admittances, replica integrating at the code found
*------------------------------------------------------------------------------
* The replica takes the state of its window: reset off, input window open, chop
* low, its own code equal to the core's.
set wr_singlescale
set wr_vecnames
alter vhr5 dc = $hold5
alter vhr4 dc = $hold4
alter vhr3 dc = $hold3
alter vhr2 dc = $hold2
alter vhr1 dc = $hold1
alter vhr0 dc = $hold0
alter vhrst dc = 0
alter vhinen dc = $supply_v
alter rvin = 1e-3
alter rhp = 100k
alter rhn = 100k
alter rs3 = 1e-3
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* One port driven at a time (1 and 2 core nodes, r replica node, g replica gm
* input), every port read
foreach port 1 2 r g
  set plus = @i{$port}p[acmag]
  set minus = @i{$port}n[acmag]
  alter $plus = 1
  alter $minus = -1
  ac lin 10 1Meg 10Meg
  alter $plus = 0
  alter $minus = 0
  let n1_re = real(v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n))
  let n1_im = imag(v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n))
  let n2_re = real(v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n))
  let n2_im = imag(v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n))
  let rep_re = real(v(xdut.repp) - v(xdut.repn))
  let rep_im = imag(v(xdut.repp) - v(xdut.repn))
  let gin_re = real(v(xdut.xrep.gin_p) - v(xdut.xrep.gin_n))
  let gin_im = imag(v(xdut.xrep.gin_p) - v(xdut.xrep.gin_n))
  set file = port_{$port}.txt
  wrdata $file n1_re n1_im n2_re n2_im rep_re rep_im gin_re gin_im
end

*------------------------------------------------------------------------------
* Comparator threshold
*------------------------------------------------------------------------------
* The controller stays in reset while the rep_rst hold takes the replica out of
* it, its window shut, so that the array floats as at the strobe of a trial. The
* bench strobes the comparator and its SAR finds the threshold.
alter vhinen dc = 0
alter vhrst dc = $supply_v
alter rvin = 1e12
alter rs3 = 1e12
alter rhp = 1e12
alter rhn = 1e12
alter @vrstn[pwl] = [ 0 0 1 0 ]
let strobe_width = search_period / 2
let step_delay = search_start + 0.6 * search_period
let step_width = 0.25 * search_period - 200e-12
let search_stop = search_start + (search_strobes + 0.5) * search_period
set strobe_t0 = $&search_start
set strobe_width = $&strobe_width
set strobe_period = $&search_period
set step_t0 = $&step_delay
set step_width = $&step_width
set stop_time = $&search_stop
let float_start = search_start - 5e-9
let float_width = 5e-9 + 0.55 * search_period
set float_t0 = $&float_start
set float_width = $&float_width
alter @vhstrobe[pulse] = [ 0 $supply_v $strobe_t0 100p 100p $strobe_width $strobe_period ]
alter @vstep[pulse] = [ 0 1 $step_t0 100p 100p $step_width $strobe_period ]
alter @vconnect[pulse] = [ 1 0 $float_t0 100p 100p $float_width $strobe_period ]
tran 0.2n $stop_time 0 1n
let vrep = v(xdut.repp) - v(xdut.repn)
let ck = v(xdut.xcmp.ck)
let decision = v(cmp)
wrdata threshold.txt vrep ck decision
.endc
.end
