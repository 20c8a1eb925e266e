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
* Probes
*------------------------------------------------------------------------------
* Vin taps shorted and the replica outputs held through 100 kohm at a copy of
* vcm, as in the nodecap bench
rvin xdut.vinp xdut.vinn 1e-3
ehold hold 0 vcm 0 1
rrp xdut.repp hold {rhold}
rrn xdut.repn hold {rhold}
.param rhold=100k
.csparam rhold={rhold}

* +1 A into the p side and -1 A into the n side of a node, with the other filter
* nodes shorted differentially, give that node's own admittance. The current in
* a short is the output current of the gm that drives that node.
.param rshort=1e-3
.csparam rshort={rshort}
i1p 0 xdut.xfilter.n1p dc 0 ac 0
i1n 0 xdut.xfilter.n1n dc 0 ac 0
i2p 0 xdut.xfilter.n2p dc 0 ac 0
i2n 0 xdut.xfilter.n2n dc 0 ac 0
i3p 0 outp dc 0 ac 0
i3n 0 outn dc 0 ac 0
irp 0 xdut.repp dc 0 ac 0
irn 0 xdut.repn dc 0 ac 0
rs1 xdut.xfilter.n1p xdut.xfilter.n1n 1e12
rs2 xdut.xfilter.n2p xdut.xfilter.n2n 1e12
rs3 outp outn 1e12
.csparam supply={vdd}
