startup bench: common mode of every filter and replica node after a supply ramp from 0 V
*------------------------------------------------------------------------------
* startup.sp  Power-up settling of the common-mode loops
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_check={tramp+2u}

vsp sp vcm 0
vsn sn vcm 0

.control
save vcm outp outn xdut.repp xdut.repn xdut.xfilter.n1p xdut.xfilter.n1n
+ xdut.xfilter.n2p xdut.xfilter.n2n
tran 1n $&t_check 0 2n

* Common mode of each differential node against vcm, at the end of the run
let last = length(time) - 1
let reference = v(vcm)[last]
let unsettled_nodes = 0
let cm1 = (v(xdut.xfilter.n1p)[last] + v(xdut.xfilter.n1n)[last]) / 2 - reference
let cm2 = (v(xdut.xfilter.n2p)[last] + v(xdut.xfilter.n2n)[last]) / 2 - reference
let cm3 = (v(outp)[last] + v(outn)[last]) / 2 - reference
let cmr = (v(xdut.repp)[last] + v(xdut.repn)[last]) / 2 - reference
foreach error cm1 cm2 cm3 cmr
  if abs($error) > 0.05
    let unsettled_nodes = unsettled_nodes + 1
  end
end
let cm1_mv = cm1 * 1000
let cm2_mv = cm2 * 1000
let cm3_mv = cm3 * 1000
let cmr_mv = cmr * 1000
let vcm_v = reference
echo "cm_node1_mv = $&cm1_mv"
echo "cm_node2_mv = $&cm2_mv"
echo "cm_node3_mv = $&cm3_mv"
echo "cm_replica_mv = $&cmr_mv"
echo "vcm_v = $&vcm_v"
echo "unsettled_nodes = $&unsettled_nodes"
.endc
.end
