startup bench: filter, replica and bias settled when the first calibration window opens
*------------------------------------------------------------------------------
* startup.sp  Power-up settling before the MSB window
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_release={trelease}
.csparam t_stop={tramp+3u}

vsp sp vcm 0
vsn sn vcm 0

*------------------------------------------------------------------------------
* Limits
*------------------------------------------------------------------------------
* Node common mode against vcm, 50 mV: the row's own limit.
* vcm against vdd/2, 5 mV. vcm is a resistor divider, exact at rest, so any
* difference is the divider still charging, and 5 mV catches it before the
* nodes that follow vcm drift out of their 50 mV.
* Replica precharge against -Vth, 1 mV. That is about a quarter LSB of the ramp
* (one code is 1.4 % of Vth at the nominal code), the error that every later
* bit's precharge keeps below.
* Bias lines against their own value 1 us later, 1 mV. By hand, 1 mV on vbn
* moves a unit's tail current by about 1 % and its degenerated Gm by about
* 0.2 %, a seventh of an LSB.
.csparam cm_limit=50m
.csparam vcm_limit=5m
.csparam precharge_limit=1m
.csparam bias_limit=1m

.control
save vdd vcm rep_rst outp outn xdut.repp xdut.repn xdut.vthp xdut.vthn
+ xdut.xfilter.n1p xdut.xfilter.n1n xdut.xfilter.n2p xdut.xfilter.n2n
+ xdut.vbn xdut.vbnc xdut.vbp xdut.vbpc
tran 1n $&t_stop 0 2n

* sample point, just before the first fall of rep_rst opens the MSB window
let half = supply / 2
meas tran t_open when v(rep_rst)=$&half fall=1 td=$&t_release
let t_sample = t_open - 1n
let t_open_us = t_open * 1e6

* common mode of each node against vcm
let cmx = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n)) / 2 - v(vcm)
meas tran cm1 find cmx at=$&t_sample
let cmx = (v(xdut.xfilter.n2p) + v(xdut.xfilter.n2n)) / 2 - v(vcm)
meas tran cm2 find cmx at=$&t_sample
let cmx = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm3 find cmx at=$&t_sample
let cmx = (v(xdut.repp) + v(xdut.repn)) / 2 - v(vcm)
meas tran cmr find cmx at=$&t_sample

* vcm against vdd/2
let vcmx = v(vcm) - v(vdd) / 2
meas tran vcm_error find vcmx at=$&t_sample

* replica precharge against -Vth
let pcx = v(xdut.repp) - v(xdut.repn) + v(xdut.vthp) - v(xdut.vthn)
meas tran precharge_error find pcx at=$&t_sample

* bias lines against their value five measurements (1 us) later
* The later point is at the same phase of the sequence, because each window
* edge kicks the bias lines by a few millivolts for some nanoseconds.
let t_later = t_sample + 1u
meas tran vbn_sample  find v(xdut.vbn)  at=$&t_sample
meas tran vbnc_sample find v(xdut.vbnc) at=$&t_sample
meas tran vbp_sample  find v(xdut.vbp)  at=$&t_sample
meas tran vbpc_sample find v(xdut.vbpc) at=$&t_sample
meas tran vbn_later   find v(xdut.vbn)  at=$&t_later
meas tran vbnc_later  find v(xdut.vbnc) at=$&t_later
meas tran vbp_later   find v(xdut.vbp)  at=$&t_later
meas tran vbpc_later  find v(xdut.vbpc) at=$&t_later
let vbn_error  = vbn_sample  - vbn_later
let vbnc_error = vbnc_sample - vbnc_later
let vbp_error  = vbp_sample  - vbp_later
let vbpc_error = vbpc_sample - vbpc_later

* count of checks over their limits
let unsettled_nodes = 0
foreach error cm1 cm2 cm3 cmr
  if abs($error) > cm_limit
    let unsettled_nodes = unsettled_nodes + 1
  end
end
if abs(vcm_error) > vcm_limit
  let unsettled_nodes = unsettled_nodes + 1
end
if abs(precharge_error) > precharge_limit
  let unsettled_nodes = unsettled_nodes + 1
end
foreach error vbn_error vbnc_error vbp_error vbpc_error
  if abs($error) > bias_limit
    let unsettled_nodes = unsettled_nodes + 1
  end
end
* The window must open after the ramp, or nothing above was sampled in time.
if t_open < t_release
  let unsettled_nodes = 99
end

let cm1_mv = cm1 * 1e3
let cm2_mv = cm2 * 1e3
let cm3_mv = cm3 * 1e3
let cmr_mv = cmr * 1e3
let vcm_error_mv = vcm_error * 1e3
let precharge_error_mv = precharge_error * 1e3
let vbn_error_mv = vbn_error * 1e3
let vbnc_error_mv = vbnc_error * 1e3
let vbp_error_mv = vbp_error * 1e3
let vbpc_error_mv = vbpc_error * 1e3
echo "t_open_us = $&t_open_us"
echo "cm_node1_mv = $&cm1_mv"
echo "cm_node2_mv = $&cm2_mv"
echo "cm_node3_mv = $&cm3_mv"
echo "cm_replica_mv = $&cmr_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "precharge_error_mv = $&precharge_error_mv"
echo "vbn_error_mv = $&vbn_error_mv"
echo "vbnc_error_mv = $&vbnc_error_mv"
echo "vbp_error_mv = $&vbp_error_mv"
echo "vbpc_error_mv = $&vbpc_error_mv"
echo "unsettled_nodes = $&unsettled_nodes"
.endc
.end
