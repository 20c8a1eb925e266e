common-mode loops: phase margin of each node with all its CMFBs broken together
*------------------------------------------------------------------------------
* cmfb.sp  Summed common-mode loop of nodes 1, 2, 3 and the replica
*------------------------------------------------------------------------------
* Every cmc on a node keeps its DC through 1 MH and takes one AC signal through
* 1 F, while the loops of the other nodes stay closed through 1 mohm. The loop
* gain is the unit-weighted mean of the returned CMFB outputs over the injected
* signal,
*   T = -sum(N_c * v(ret_c)) / (sum(N_c) * v(inj)),
* where N_c is the number of units that cell c steers. Dummy units on each
* returned cmc copy the trim gates that the break takes away. All nodes share
* one bias cell, so the coupling through the bias lines is part of every loop.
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
iref    vdd  iref  10u
xbias   vdd 0 iref vcm vbn vbnc vbp vbpc bias
ehold   hold 0 vcm 0 1

*------------------------------------------------------------------------------
* node 1: outputs of g12 and g13, inputs of g21 and g31
*------------------------------------------------------------------------------
xg12    vdd 0 hold hold n1n n1p vcm in_g12 ret_g12 hold vbn vbnc vbp vbpc gm1_open
xg13    vdd 0 hold hold n1n n1p vcm in_g13 ret_g13 hold vbn vbnc vbp vbpc gm1_open
xg21    vdd 0 n1p n1n hold hold vcm vbn vbnc vbp vbpc gm1
xg31    vdd 0 n1p n1n hold hold vcm vbn vbnc vbp vbpc gm5
xc1p    n1p  0 b0 b1 b2 b3 b4 b5 cap_array
xc1n    n1n  0 b0 b1 b2 b3 b4 b5 cap_array
lg12    in_g12 ret_g12 1meg
rg12    in_g12 ret_g12 1m
lg13    in_g13 ret_g13 1meg
rg13    in_g13 ret_g13 1m
cg12    inj in_g12 1e-18
cg13    inj in_g13 1e-18

*------------------------------------------------------------------------------
* node 2: output of g21, input of g12
*------------------------------------------------------------------------------
xg21b   vdd 0 hold hold n2p n2n vcm in_g21 ret_g21 hold vbn vbnc vbp vbpc gm1_open
xg12b   vdd 0 n2p n2n hold hold vcm vbn vbnc vbp vbpc gm1
xc2p    n2p  0 b0 b1 b2 b3 b4 b5 cap_array
xc2n    n2n  0 b0 b1 b2 b3 b4 b5 cap_array
lg21    in_g21 ret_g21 1meg
rg21    in_g21 ret_g21 1m
cg21    inj in_g21 1e-18

*------------------------------------------------------------------------------
* node 3: outputs of g31, g33 and gin, inputs of g33 and g13
*------------------------------------------------------------------------------
xg31c   vdd 0 hold hold n3n n3p vcm in_g31 ret_g31 hold vbn vbnc vbp vbpc gm5_open
xg33c   vdd 0 n3p n3n n3n n3p vcm in_g33 ret_g33 hold vbn vbnc vbp vbpc gm3_open
xginc   vdd 0 hold hold n3p n3n vcm in_gin ret_gin hold vbn vbnc vbp vbpc gm3_open
xg13c   vdd 0 n3p n3n hold hold vcm vbn vbnc vbp vbpc gm1
cadcp   n3p  0  {cadc}
cadcn   n3n  0  {cadc}
cwire3p n3p  0  160f
cwire3n n3n  0  160f
lg31    in_g31 ret_g31 1meg
rg31    in_g31 ret_g31 1m
lg33    in_g33 ret_g33 1meg
rg33    in_g33 ret_g33 1m
lgin    in_gin ret_gin 1meg
rgin    in_gin ret_gin 1m
cg31    inj in_g31 1e-18
cg33    inj in_g33 1e-18
cgin    inj in_gin 1e-18

*------------------------------------------------------------------------------
* replica node: output of one gm1
*------------------------------------------------------------------------------
xrep    vdd 0 hold hold nrp nrn vcm in_rep ret_rep hold vbn vbnc vbp vbpc gm1_open
xcrp    nrp  0 b0 b1 b2 b3 b4 b5 cap_array
xcrn    nrn  0 b0 b1 b2 b3 b4 b5 cap_array
lrep    in_rep ret_rep 1meg
rrep    in_rep ret_rep 1m
crep    inj in_rep 1e-18

.control
op
let cm_offset_mv_node1 = (v(n1p) + v(n1n))/2*1e3 - v(vcm)*1e3
let cm_offset_mv_node2 = (v(n2p) + v(n2n))/2*1e3 - v(vcm)*1e3
let cm_offset_mv_node3 = (v(n3p) + v(n3n))/2*1e3 - v(vcm)*1e3
let cm_offset_mv_repl  = (v(nrp) + v(nrn))/2*1e3 - v(vcm)*1e3
print cm_offset_mv_node1 cm_offset_mv_node2 cm_offset_mv_node3 cm_offset_mv_repl

* code 0 and the nominal code 24
foreach c 0 24
  alterparam code = $c
  reset
  foreach n 1 2 3 4
    * open the loops of this node and inject into all of them
    if $n = 1
      set tag = node1
      alter rg12 = 1e12
      alter rg13 = 1e12
      alter cg12 = 1
      alter cg13 = 1
    end
    if $n = 2
      set tag = node2
      alter rg21 = 1e12
      alter cg21 = 1
    end
    if $n = 3
      set tag = node3
      alter rg31 = 1e12
      alter rg33 = 1e12
      alter rgin = 1e12
      alter cg31 = 1
      alter cg33 = 1
      alter cgin = 1
    end
    if $n = 4
      set tag = replica
      alter rrep = 1e12
      alter crep = 1
    end
    ac dec 40 10k 3g
    if $n = 1
      let t = -(v(ret_g12) + v(ret_g13))/2/v(inj)
    end
    if $n = 2
      let t = -v(ret_g21)/v(inj)
    end
    if $n = 3
      let t = -(5*v(ret_g31) + 3*v(ret_g33) + 3*v(ret_gin))/11/v(inj)
    end
    if $n = 4
      let t = -v(ret_rep)/v(inj)
    end
    let t_real = real(t)
    let t_imag = imag(t)
    wrdata loop_{$tag}_code{$c}.txt t_real t_imag
    * close them again
    alter rg12 = 1m
    alter rg13 = 1m
    alter rg21 = 1m
    alter rg31 = 1m
    alter rg33 = 1m
    alter rgin = 1m
    alter rrep = 1m
    alter cg12 = 1e-18
    alter cg13 = 1e-18
    alter cg21 = 1e-18
    alter cg31 = 1e-18
    alter cg33 = 1e-18
    alter cgin = 1e-18
    alter crep = 1e-18
  end
end
.endc
.end
