core bench: resonance of the resonator core alone at the nominal code
*------------------------------------------------------------------------------
* core.sp  Resonance of the core alone at code 24
*------------------------------------------------------------------------------
.include spice/bias.spice
.include spice/core.spice

* supply and bias
vdd      vdd     0       {vdd}
iref     vdd     iref    10u
xbias    vdd 0 iref vcm vbn vbnc vbp vbpc bias

* nominal code 24
vb0      b0      0       0
vb1      b1      0       0
vb2      b2      0       0
vb3      b3      0       {vdd}
vb4      b4      0       {vdd}
vb5      b5      0       0

* A floating AC current into node 1 carries no DC, and the peak of the node-1
* impedance is the resonance. Alone, the core has a Q of several hundred, too
* narrow a peak to read well, so a bench load of 400 kohm damps it to a Q near
* 25. The peak stays within 0.01 % of the undamped one.
iin      n1p     n1n     dc 0 ac 1u
rdamp    n1p     n1n     400k
xdut     vdd 0 n1p n1n n2p n2n b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm core

.control
set wr_singlescale

* coarse sweep, then 2 % around the peak
ac lin 301 5meg 20meg
let z = abs(v(n1p) - v(n1n))/1u
meas ac fpeak max_at z
let fa = fpeak*0.98
let fb = fpeak*1.02
ac lin 401 $&fa $&fb
let z = abs(v(n1p) - v(n1n))/1u
meas ac f0 max_at z
let f0_mhz = f0/1e6
print f0_mhz
.endc
.end
