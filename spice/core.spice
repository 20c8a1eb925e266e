*------------------------------------------------------------------------------
* core.spice  Resonator core: g12, g21 and the C1, C2 arrays
*------------------------------------------------------------------------------
* The transconductors are written out as their leaf cells, as in gm1, because
* LVS matches the drawn core cell by cell. Wire loads come from extraction.
.subckt core vdd vss n1p n1n n2p n2n b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm

* integrator pair
xg12     vdd vss n2p n2n n1n n1p g12_cmc vbn vbnc vbp vbpc ota
xg12cmfb vdd vss n1n n1p vcm g12_cmc vbn vbnc vbp vbpc cmfb1
xg21     vdd vss n1p n1n n2p n2n g21_cmc vbn vbnc vbp vbpc ota
xg21cmfb vdd vss n2p n2n vcm g21_cmc vbn vbnc vbp vbpc cmfb1

* arrays
* The drawn core adds about 330 fF of wiring to each node, and the wiring inside
* the transconductors lowers the resonance by about 4 %. The fixed part drops
* from 41.5 to 30 units so that the extracted core resonates where the
* schematic did at code 24.
xc1p n1p vss b0 b1 b2 b3 b4 b5 cap_array nfix=30
xc1n n1n vss b0 b1 b2 b3 b4 b5 cap_array nfix=30
xc2p n2p vss b0 b1 b2 b3 b4 b5 cap_array nfix=30
xc2n n2n vss b0 b1 b2 b3 b4 b5 cap_array nfix=30

* comparator input loads, matching the replica node
xd1 vdd vss n1p n1n cmp_dummy
xd2 vdd vss n2p n2n cmp_dummy
.ends core
