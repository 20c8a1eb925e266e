common-mode loops: phase margin of each node with all its CMFBs broken together
*------------------------------------------------------------------------------
* cmfb.sp  Summed common-mode loop of nodes 1, 2, 3 and the replica
*------------------------------------------------------------------------------
* Every cmc on a node keeps its DC through 1 MH and takes one AC signal through
* 1 F. The loop gain is the unit-weighted mean of the returned CMFB outputs
* over the injected signal,
*   T = -sum(N_c * v(ret_c)) / (sum(N_c) * v(inj)),
* where N_c is the number of units that cell c steers. Dummy units on each
* returned cmc copy the trim gates that the break takes away. Each node has its
* own bias cell, so that the four nodes, driven at once, do not couple through
* the bias lines.
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb.spice
.include spice/cmfb1.spice
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/cap_array.spice

*------------------------------------------------------------------------------
* levels with the loop broken
*------------------------------------------------------------------------------
.subckt gm1_open vdd vss inp inn outp outn vcm cmcin cmcret hold vbn vbnc vbp vbpc
xunit1  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xdummy1 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xcmfb   vdd vss outp outn vcm cmcret vbn vbnc vbp vbpc cmfb1
.ends gm1_open

.subckt gm3_open vdd vss inp inn outp outn vcm cmcin cmcret hold vbn vbnc vbp vbpc
xunit1  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit2  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit3  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xdummy1 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy2 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy3 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xcmfb   vdd vss outp outn vcm cmcret vbn vbnc vbp vbpc cmfb
.ends gm3_open

.subckt gm5_open vdd vss inp inn outp outn vcm cmcin cmcret hold vbn vbnc vbp vbpc
xunit1  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit2  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit3  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit4  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xunit5  vdd vss inp  inn  outp outn cmcin  vbn vbnc vbp vbpc ota
xdummy1 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy2 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy3 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy4 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xdummy5 vdd vss hold hold hold hold cmcret vbn vbnc vbp vbpc ota
xcmfb   vdd vss outp outn vcm cmcret vbn vbnc vbp vbpc cmfb
.ends gm5_open

*------------------------------------------------------------------------------
* supplies, code and injection
*------------------------------------------------------------------------------
.param code=0
vdd     vdd  0  {vdd}
vb0     b0   0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vb1     b1   0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vb2     b2   0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vb3     b3   0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vb4     b4   0  {vdd*(floor(code/16) - 2*floor(code/32))}
vb5     b5   0  {vdd*(floor(code/32) - 2*floor(code/64))}
vinj    inj  0  dc 0 ac 1

*------------------------------------------------------------------------------
* node 1: outputs of g12 and g13, inputs of g21 and g31
*------------------------------------------------------------------------------
iref1   vdd  iref1  10u
xbias1  vdd 0 iref1 vcm1 vbn1 vbnc1 vbp1 vbpc1 bias
ehold1  hold1 0 vcm1 0 1
xg12    vdd 0 hold1 hold1 n1n n1p vcm1 in_g12 ret_g12 hold1 vbn1 vbnc1 vbp1 vbpc1 gm1_open
xg13    vdd 0 hold1 hold1 n1n n1p vcm1 in_g13 ret_g13 hold1 vbn1 vbnc1 vbp1 vbpc1 gm1_open
xg21    vdd 0 n1p n1n hold1 hold1 vcm1 vbn1 vbnc1 vbp1 vbpc1 gm1
xg31    vdd 0 n1p n1n hold1 hold1 vcm1 vbn1 vbnc1 vbp1 vbpc1 gm5
xc1p    n1p  0 b0 b1 b2 b3 b4 b5 cap_array
xc1n    n1n  0 b0 b1 b2 b3 b4 b5 cap_array
lg12    in_g12 ret_g12 1meg
lg13    in_g13 ret_g13 1meg
cg12    inj in_g12 1
cg13    inj in_g13 1

*------------------------------------------------------------------------------
* node 2: output of g21, input of g12
*------------------------------------------------------------------------------
iref2   vdd  iref2  10u
xbias2  vdd 0 iref2 vcm2 vbn2 vbnc2 vbp2 vbpc2 bias
ehold2  hold2 0 vcm2 0 1
xg21b   vdd 0 hold2 hold2 n2p n2n vcm2 in_g21 ret_g21 hold2 vbn2 vbnc2 vbp2 vbpc2 gm1_open
xg12b   vdd 0 n2p n2n hold2 hold2 vcm2 vbn2 vbnc2 vbp2 vbpc2 gm1
xc2p    n2p  0 b0 b1 b2 b3 b4 b5 cap_array
xc2n    n2n  0 b0 b1 b2 b3 b4 b5 cap_array
lg21    in_g21 ret_g21 1meg
cg21    inj in_g21 1

*------------------------------------------------------------------------------
* node 3: outputs of g31, g33 and gin, inputs of g33 and g13
*------------------------------------------------------------------------------
iref3   vdd  iref3  10u
xbias3  vdd 0 iref3 vcm3 vbn3 vbnc3 vbp3 vbpc3 bias
ehold3  hold3 0 vcm3 0 1
xg31c   vdd 0 hold3 hold3 n3n n3p vcm3 in_g31 ret_g31 hold3 vbn3 vbnc3 vbp3 vbpc3 gm5_open
xg33c   vdd 0 n3p n3n n3n n3p vcm3 in_g33 ret_g33 hold3 vbn3 vbnc3 vbp3 vbpc3 gm3_open
xginc   vdd 0 hold3 hold3 n3p n3n vcm3 in_gin ret_gin hold3 vbn3 vbnc3 vbp3 vbpc3 gm3_open
xg13c   vdd 0 n3p n3n hold3 hold3 vcm3 vbn3 vbnc3 vbp3 vbpc3 gm1
cadcp   n3p  0  {cadc}
cadcn   n3n  0  {cadc}
cwire3p n3p  0  160f
cwire3n n3n  0  160f
lg31    in_g31 ret_g31 1meg
lg33    in_g33 ret_g33 1meg
lgin    in_gin ret_gin 1meg
cg31    inj in_g31 1
cg33    inj in_g33 1
cgin    inj in_gin 1

*------------------------------------------------------------------------------
* replica node: output of one gm1
*------------------------------------------------------------------------------
irefr   vdd  irefr  10u
xbiasr  vdd 0 irefr vcmr vbnr vbncr vbpr vbpcr bias
eholdr  holdr 0 vcmr 0 1
xrep    vdd 0 holdr holdr nrp nrn vcmr in_rep ret_rep holdr vbnr vbncr vbpr vbpcr gm1_open
xcrp    nrp  0 b0 b1 b2 b3 b4 b5 cap_array
xcrn    nrn  0 b0 b1 b2 b3 b4 b5 cap_array
lrep    in_rep ret_rep 1meg
crep    inj in_rep 1

.control
set wr_singlescale
op
let cm_offset_mv_node1 = (v(n1p) + v(n1n))/2*1e3 - v(vcm1)*1e3
let cm_offset_mv_node2 = (v(n2p) + v(n2n))/2*1e3 - v(vcm2)*1e3
let cm_offset_mv_node3 = (v(n3p) + v(n3n))/2*1e3 - v(vcm3)*1e3
let cm_offset_mv_repl  = (v(nrp) + v(nrn))/2*1e3 - v(vcmr)*1e3
print cm_offset_mv_node1 cm_offset_mv_node2 cm_offset_mv_node3 cm_offset_mv_repl

foreach c 0 24
  alterparam code = $c
  reset
  ac dec 40 10k 3g
  let t1 = -(v(ret_g12) + v(ret_g13))/2/v(inj)
  let t2 = -v(ret_g21)/v(inj)
  let t3 = -(5*v(ret_g31) + 3*v(ret_g33) + 3*v(ret_gin))/11/v(inj)
  let tr = -v(ret_rep)/v(inj)
  foreach n 1 2 3 r
    let mag = db(t{$n})
    let phs = 180/pi*cph(t{$n})
    * A failed measure keeps its old value, so the crossing starts at -1.
    let ugf = -1
    meas ac ugf when mag=0 fall=1
    if ugf > 0
      meas ac phu find phs at=ugf
      let pm_deg = 180 + phu
      let ugf_mhz = ugf/1e6
    else
      let pm_deg = -999
      let ugf_mhz = 0
    end
    echo "node $n code $c"
    print pm_deg
    let ugf_mhz_node{$n}_code{$c} = ugf_mhz
    print ugf_mhz_node{$n}_code{$c}
  end
end
.endc
.end
