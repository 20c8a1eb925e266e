dcop bench: DC operating point of the whole IP at the nominal code, common mode of every node
*------------------------------------------------------------------------------
* dcop.sp  Common mode of filter and replica nodes at DC
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/core.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/notch.spice
.csparam supply={vdd}

* supply, reference and source at vcm
vdd vdd 0 {vdd}
iref vdd iref 10u
rsp vcm inp {rsrc}
rsn vcm inn {rsrc}
cadp outp 0 {cadc}
cadn outn 0 {cadc}

* nominal code 24, replica held in reset
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 0
vrst rep_rst 0 {vdd}
vchop chop 0 0
vinen inen 0 0
vstb strobe 0 0
ccmp cmp 0 5f

xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 rep_rst chop inen strobe cmp notch

* Starting levels for the operating point at slow (failure note F13)
.include benches/nodeset.spice

.control
op
let reference = v(vcm)
let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n)) / 2 - reference
let cm2 = (v(xdut.xfilter.n2p) + v(xdut.xfilter.n2n)) / 2 - reference
let cm3 = (v(outp) + v(outn)) / 2 - reference
let cmr = (v(xdut.repp) + v(xdut.repn)) / 2 - reference
let unsettled_dc_nodes = 0
foreach error cm1 cm2 cm3 cmr
  if abs($error) gt 0.05
    let unsettled_dc_nodes = unsettled_dc_nodes + 1
  end
end
* A solver that lost the supply would read every node at vcm = 0 as settled.
if abs(v(vdd) - supply) gt 0.001
  let unsettled_dc_nodes = 99
end
let dc_node1_mv = cm1 * 1000
let dc_node2_mv = cm2 * 1000
let dc_node3_mv = cm3 * 1000
let dc_replica_mv = cmr * 1000
echo "dc_node1_mv = $&dc_node1_mv"
echo "dc_node2_mv = $&dc_node2_mv"
echo "dc_node3_mv = $&dc_node3_mv"
echo "dc_replica_mv = $&dc_replica_mv"
echo "unsettled_dc_nodes = $&unsettled_dc_nodes"
.endc
.end
