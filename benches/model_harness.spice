*------------------------------------------------------------------------------
* model_harness.spice  Whole IP held for the model's block readings
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/notch.spice

* KLU takes each operating point of this circuit in half the time of Sparse.
.options klu

*------------------------------------------------------------------------------
* Supply, reference, source and ADC load
*------------------------------------------------------------------------------
vdd vdd 0 {vdd}
iref vdd iref 10u
vsp sp vcm dc 0 ac 0
vsn sn vcm dc 0 ac 0
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cadp outp 0 {cadc}
cadn outn 0 {cadc}

*------------------------------------------------------------------------------
* Codes and replica controls
*------------------------------------------------------------------------------
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0
ccmp cmp 0 5f

* replica integrating (window open, chop low), the state that sets the code
vrst  rep_rst 0 0
vchop chop    0 0
vinen inen    0 {vdd}
vstb  strobe  0 0

xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 r4 r5
+ rep_rst chop inen strobe cmp notch

*------------------------------------------------------------------------------
* Replica held
*------------------------------------------------------------------------------
* The replica integrates with its Vin taps shorted, and its outputs, which have
* no DC path then, are held through 100 kohm at a copy of vcm.
rvin xdut.vinp xdut.vinn 1e-3
ehold hold 0 vcm 0 1
rrp xdut.repp hold {rhold}
rrn xdut.repn hold {rhold}
.param rhold=100k

.csparam supply={vdd}
