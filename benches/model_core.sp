model core bench: the resonator core alone, node admittances and the in-place Gm of g12 and g21
*------------------------------------------------------------------------------
* model_core.sp  Core block readings for the real-number model
*------------------------------------------------------------------------------

* supply, bias and code
vdd  vdd  0 {vdd}
iref vdd  iref 10u
xbias vdd 0 iref vcm vbn vbnc vbp vbpc bias
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0

xcore vdd 0 n1p n1n n2p n2n b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm core

* Probes. +1 A into the p side and -1 A into the n side of one node, with the
* other node shorted differentially, give that node's own admittance, and the
* current in the short is the output current of the gm that drives it.
.param rshort=1e-3
.csparam rshort={rshort}
i1p 0 n1p dc 0 ac 0
i1n 0 n1n dc 0 ac 0
i2p 0 n2p dc 0 ac 0
i2n 0 n2n dc 0 ac 0
rs1 n1p n1n 1e12
rs2 n2p n2n 1e12
.csparam supply={vdd}

.control
let w = 2*pi*10e6

*------------------------------------------------------------------------------
* Codes 0, 21, 42 and 63, which set each bit on and off twice
*------------------------------------------------------------------------------
foreach code 0 21 42 63
  let bits = $code
  let level5 = floor(bits/32)
  let bits = bits - 32*level5
  let level4 = floor(bits/16)
  let bits = bits - 16*level4
  let level3 = floor(bits/8)
  let bits = bits - 8*level3
  let level2 = floor(bits/4)
  let bits = bits - 4*level2
  let level1 = floor(bits/2)
  let level0 = bits - 2*level1
  let volts = supply*level5
  set volts5 = $&volts
  let volts = supply*level4
  set volts4 = $&volts
  let volts = supply*level3
  set volts3 = $&volts
  let volts = supply*level2
  set volts2 = $&volts
  let volts = supply*level1
  set volts1 = $&volts
  let volts = supply*level0
  set volts0 = $&volts
  alter vb5 dc = $volts5
  alter vb4 dc = $volts4
  alter vb3 dc = $volts3
  alter vb2 dc = $volts2
  alter vb1 dc = $volts1
  alter vb0 dc = $volts0

  * node 1, node 2 shorted
  alter rs1 = 1e12
  alter rs2 = $&rshort
  alter @i1p[acmag] = 1
  alter @i1n[acmag] = -1
  ac lin 1 10Meg 10Meg
  let v1 = v(n1p) - v(n1n)
  let y = 2/v1
  let c = imag(y)/w
  let g = real(y)
  echo "c1_code$code = $&c"
  echo "g1_code$code = $&g"
  let y21 = (v(n2p) - v(n2n))/rshort/v1
  let gm = mag(y21)
  let phase = cph(y21)
  echo "gm21_code$code = $&gm"
  echo "gm21_phase_code$code = $&phase"
  alter @i1p[acmag] = 0
  alter @i1n[acmag] = 0

  * node 2, node 1 shorted; g12 drives node 1 inverted
  alter rs1 = $&rshort
  alter rs2 = 1e12
  alter @i2p[acmag] = 1
  alter @i2n[acmag] = -1
  ac lin 1 10Meg 10Meg
  let v2 = v(n2p) - v(n2n)
  let y = 2/v2
  let c = imag(y)/w
  let g = real(y)
  echo "c2_code$code = $&c"
  echo "g2_code$code = $&g"
  let y12 = -(v(n1p) - v(n1n))/rshort/v2
  let gm = mag(y12)
  let phase = cph(y12)
  echo "gm12_code$code = $&gm"
  echo "gm12_phase_code$code = $&phase"
  alter @i2p[acmag] = 0
  alter @i2n[acmag] = 0
end
.endc
.end
