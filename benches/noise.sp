noise bench: input-referred noise of the filter at the nominal code (.noise estimate)
*------------------------------------------------------------------------------
* noise.sp  Input-referred noise, 1 to 50 MHz, nominal code
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/core.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/notch.spice

* supply, reference and 50 ohm differential source at vcm
vdd vdd 0 {vdd}
iref vdd iref 10u
vsp sp vcm dc 0 ac 1
rsp sp inp {rsrc}
rsn vcm inn {rsrc}

* ADC load
cadp outp 0 {cadc}
cadn outn 0 {cadc}

* nominal code 24, replica held in reset
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 0
vrst rep_rst 0 {vdd}
vchop chop 0 0
vinen inen 0 0
vstb strobe 0 0
ccmp cmp 0 5f

xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 rep_rst chop inen strobe cmp notch

* Starting levels for the operating point at slow (failure note F13)
.include benches/nodeset.spice

.control
ac lin 1 1Meg 1Meg
let gain = mag(v(outp)-v(outn))
let g1 = gain
set passband = $&g1
noise v(outp,outn) vsp dec 40 1Meg 50Meg
setplot noise2
* Output noise (V rms) over the passband gain: referred through the notch itself, the
* input noise would grow without bound at 10 MHz.
let g1 = $passband
let vn = onoise_total / g1
let vn_uv = vn * 1e6
echo "vn_in_uvrms = $&vn_uv"
echo "gain_1m_noise = $&g1"
.endc
.end
