model ip bench: filter AC of the whole IP at seven codes
*------------------------------------------------------------------------------
* model_ip.sp  Whole-IP AC that the real-number model is compared with
*------------------------------------------------------------------------------
.include benches/model_harness.spice

* Node voltages of the operating point that model_op.sp found, so that each
* code's operating point converges by Newton at once. Without them every
* analysis took 2 s of gmin stepping.
.include nodeset.spice

.control
*------------------------------------------------------------------------------
* Filter response at codes 0, 21, 42 and 63, which set each bit on and off
* twice, and at codes 10, 32 and 53 between them
*------------------------------------------------------------------------------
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

  * filter response, coarse and then around its minimum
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
end
.endc
.end

