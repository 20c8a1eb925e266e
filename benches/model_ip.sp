model ip bench: node admittances and filter AC of the whole IP at seven codes
*------------------------------------------------------------------------------
* model_ip.sp  Whole-IP block readings for the real-number model
*------------------------------------------------------------------------------
.include benches/model_harness.spice

* Node voltages of the operating point that model_op.sp found, so that each
* code's operating point converges by Newton at once. Without them every
* analysis took 2 s of gmin stepping.
.include nodeset.spice

.control
let w = 2*pi*10e6

*------------------------------------------------------------------------------
* Node readings at codes 0, 21, 42 and 63, which set each bit on and off twice,
* and the filter response there and at codes 10, 32 and 53, which the array
* map must predict
*------------------------------------------------------------------------------
set first = 1
set index = 0
foreach code 0 21 42 63 10 32 53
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
  alter vc5 dc = $volts5
  alter vc4 dc = $volts4
  alter vc3 dc = $volts3
  alter vc2 dc = $volts2
  alter vc1 dc = $volts1
  alter vc0 dc = $volts0
  alter vr5 dc = $volts5
  alter vr4 dc = $volts4
  alter vr3 dc = $volts3
  alter vr2 dc = $volts2
  alter vr1 dc = $volts1
  alter vr0 dc = $volts0

  if $index < 4
  * node 1 and the replica node, nodes 2 and 3 shorted
  alter rs2 = $&rshort
  alter rs3 = $&rshort
  alter @i1p[acmag] = 1
  alter @i1n[acmag] = -1
  alter @irp[acmag] = 1
  alter @irn[acmag] = -1
  ac lin 1 10Meg 10Meg
  let v1 = v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n)
  let y = 2/v1
  let c = imag(y)/w
  let g = real(y)
  echo "c1_code$code = $&c"
  echo "g1_code$code = $&g"
  let y = 2/(v(xdut.repp) - v(xdut.repn))
  let c = imag(y)/w
  echo "crep_code$code = $&c"
  let y21 = (v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n))/rshort/v1
  let gm = mag(y21)
  let phase = cph(y21)
  echo "gm21_code$code = $&gm"
  echo "gm21_phase_code$code = $&phase"
  alter @i1p[acmag] = 0
  alter @i1n[acmag] = 0
  alter @irp[acmag] = 0
  alter @irn[acmag] = 0

  * node 2, nodes 1 and 3 shorted; g12 drives node 1 inverted
  alter rs1 = $&rshort
  alter rs2 = 1e12
  alter @i2p[acmag] = 1
  alter @i2n[acmag] = -1
  ac lin 1 10Meg 10Meg
  let v2 = v(xdut.xfilter.n2p) - v(xdut.xfilter.n2n)
  let y = 2/v2
  let c = imag(y)/w
  let g = real(y)
  echo "c2_code$code = $&c"
  echo "g2_code$code = $&g"
  let y12 = -(v(xdut.xfilter.n1p) - v(xdut.xfilter.n1n))/rshort/v2
  let gm = mag(y12)
  let phase = cph(y12)
  echo "gm12_code$code = $&gm"
  echo "gm12_phase_code$code = $&phase"
  alter @i2p[acmag] = 0
  alter @i2n[acmag] = 0

  * node 3 and the replica leak, once
  if $first = 1
    alter rs2 = $&rshort
    alter rs3 = 1e12
    alter @i3p[acmag] = 1
    alter @i3n[acmag] = -1
    ac lin 1 10Meg 10Meg
    let y = 2/(v(outp) - v(outn))
    let c = imag(y)/w
    echo "c3_node = $&c"
    alter @i3p[acmag] = 0
    alter @i3n[acmag] = 0
    alter @irp[acmag] = 1
    alter @irn[acmag] = -1
    ac lin 1 1k 1k
    let g = real(2/(v(xdut.repp) - v(xdut.repn))) - 1/rhold
    echo "g_replica = $&g"
    alter @irp[acmag] = 0
    alter @irn[acmag] = 0
    set first = 0
  end
  end

  * filter response, coarse and then around its minimum
  alter rs1 = 1e12
  alter rs2 = 1e12
  alter rs3 = 1e12
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = -0.5
  ac dec 100 4Meg 22Meg
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let magnitude = mag(h)
  meas ac f_dip min_at magnitude
  let f_low = f_dip*0.975
  let f_high = f_dip*1.025
  set f_low = $&f_low
  set f_high = $&f_high
  ac lin 41 $f_low $f_high
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let h_real = real(h)
  let h_imag = imag(h)
  wrdata ac_code_$code h_real h_imag
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  let next = $index + 1
  set index = $&next
end
.endc
.end

