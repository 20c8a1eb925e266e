nodecap bench: capacitance of core nodes 1, 2 and the replica node at the nominal code
*------------------------------------------------------------------------------
* nodecap.sp  Node capacitance match of replica and core
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/core.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/notch.spice

* supply, reference, input at vcm
vdd vdd 0 {vdd}
iref vdd iref 10u
rsp vcm inp {rsrc}
rsn vcm inn {rsrc}
cadp outp 0 {cadc}
cadn outn 0 {cadc}

* nominal code 24
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 0
ccmp cmp 0 5f

* The replica is read in the state that sets the code: window open, chop low,
* gm connected to the array. Its input is held at zero by shorting the Vin taps.
vrst rep_rst 0 0
vchop chop 0 0
vinen inen 0 {vdd}
vstb strobe 0 0
rvin xdut.vinp xdut.vinn 1e-3

xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 rep_rst chop inen strobe cmp notch

* Starting levels for the operating point at slow (failure note F13)
.include benches/nodeset.spice

* The replica outputs have almost no DC path while integrating, so bench
* resistors hold them at a copy of vcm, which keeps the bench off the vcm
* divider. A resistor adds only to the real part of the admittance, and the
* capacitance reading takes the imaginary part alone.
ehold hold 0 vcm 0 1
rrp xdut.repp hold {rhold}
rrn xdut.repn hold {rhold}
.param rhold=100k
.csparam rhold={rhold}

* Bench probes: +1 A AC into the p side and -1 A into the n side of one node at a
* time, with every other filter node shorted differentially by 1 mohm, so that each
* reading is the node's own admittance. A short from p to n leaves the balanced
* operating point alone, so the DC solution is the filter's own. The shorts are
* switched with alter between sweeps.
i1p 0 xdut.xfilter.n1p dc 0 ac 0
i1n 0 xdut.xfilter.n1n dc 0 ac 0
i2p 0 xdut.xfilter.n2p dc 0 ac 0
i2n 0 xdut.xfilter.n2n dc 0 ac 0
irp 0 xdut.repp dc 0 ac 0
irn 0 xdut.repn dc 0 ac 0
rs1 xdut.xfilter.n1p xdut.xfilter.n1n 1e12
rs2 xdut.xfilter.n2p xdut.xfilter.n2n 1e12
rs3 outp outn 1e-3
.csparam supply={vdd}

.control
let w = 2 * pi * 10e6

* node 1, node 2 shorted
alter rs2 = 1e-3
alter @i1p[acmag] = 1
alter @i1n[acmag] = -1
ac lin 1 10Meg 10Meg
let c1 = imag(2 / (v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n))) / w
set c1_value = $&c1

* node 2, node 1 shorted
alter rs2 = 1e12
alter rs1 = 1e-3
alter @i1p[acmag] = 0
alter @i1n[acmag] = 0
alter @i2p[acmag] = 1
alter @i2n[acmag] = -1
ac lin 1 10Meg 10Meg
let c2 = imag(2 / (v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n))) / w
set c2_value = $&c2

* replica node
alter @i2p[acmag] = 0
alter @i2n[acmag] = 0
alter @irp[acmag] = 1
alter @irn[acmag] = -1
ac lin 1 10Meg 10Meg
let crep = imag(2 / (v(xdut.repp) - v(xdut.repn))) / w
set crep_value = $&crep

* replica node conductance near DC, hold resistor taken out
ac lin 1 1k 1k
let gout = real(2 / (v(xdut.repp) - v(xdut.repn))) - 1 / rhold
set gout_value = $&gout

* node 1 one unit up, for the unit step
alter vc0 dc = $&supply
alter rs1 = 1e12
alter rs2 = 1e-3
alter @irp[acmag] = 0
alter @irn[acmag] = 0
alter @i1p[acmag] = 1
alter @i1n[acmag] = -1
ac lin 1 10Meg 10Meg
let c1_up = imag(2 / (v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n))) / w

* The core carries half a unit more than the replica by design.
let c1 = $c1_value
let c2 = $c2_value
let crep = $crep_value
let unit = c1_up - c1
let mismatch = sqrt(c1 * c2) - unit / 2 - crep
let c1_ff = c1 * 1e15
let c2_ff = c2 * 1e15
let crep_ff = crep * 1e15
let unit_ff = unit * 1e15
let mismatch_signed_ff = mismatch * 1e15
let mismatch_ff = abs(mismatch) * 1e15
let trim_units = mismatch / unit
let gout = $gout_value
let gout_us = gout * 1e6
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "crep_ff = $&crep_ff"
echo "unit_ff = $&unit_ff"
echo "mismatch_signed_ff = $&mismatch_signed_ff"
echo "mismatch_ff = $&mismatch_ff"
echo "trim_units = $&trim_units"
echo "gout_us = $&gout_us"
.endc
.end
