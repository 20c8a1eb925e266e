*------------------------------------------------------------------------------
* core.spice  Resonator core: g12, g21 and the C1, C2 arrays
*------------------------------------------------------------------------------
.subckt core vdd vss n1p n1n n2p n2n b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm

* integrator pair
xg12 vdd vss n2p n2n n1n n1p vcm vbn vbnc vbp vbpc gm1
xg21 vdd vss n1p n1n n2p n2n vcm vbn vbnc vbp vbpc gm1

* arrays
xc1p n1p vss b0 b1 b2 b3 b4 b5 cap_array
xc1n n1n vss b0 b1 b2 b3 b4 b5 cap_array
xc2p n2p vss b0 b1 b2 b3 b4 b5 cap_array
xc2n n2n vss b0 b1 b2 b3 b4 b5 cap_array

* comparator input loads, matching the replica node
xd1 vdd vss n1p n1n cmp_dummy
xd2 vdd vss n2p n2n cmp_dummy

* estimated wire loads
cw1p n1p vss 20f
cw1n n1n vss 20f
cw2p n2p vss 20f
cw2n n2n vss 20f
.ends core
