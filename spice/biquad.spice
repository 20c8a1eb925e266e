*------------------------------------------------------------------------------
* biquad.spice  Three-node notch biquad, output at node 3
*------------------------------------------------------------------------------
.subckt biquad vdd vss inp inn outp outn b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm
xcore vdd vss n1p n1n n2p n2n b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm core

* damping loop through node 3
xg13 vdd vss outp outn n1p n1n vcm vbn vbnc vbp vbpc gm1
xg31 vdd vss n1p n1n outn outp vcm vbn vbnc vbp vbpc gm5

* node 3 load and input
xg33 vdd vss outp outn outn outp vcm vbn vbnc vbp vbpc gm3
xgin vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc gm3

* estimated wire loads
cw3p outp vss 20f
cw3n outn vss 20f
.ends biquad
