model unit bench: transconductor units, the ladder and the array unit for the real-number model
*------------------------------------------------------------------------------
* model_unit.sp  Unit blocks for the real-number model
*------------------------------------------------------------------------------
.include spice/gm3.spice
.include spice/gm5.spice

* supply, bias and ladder
vdd      vdd     0       {vdd}
iref     vdd     iref    10u
xbias    vdd 0 iref vcm vbn vbnc vbp vbpc bias
xref     vdd 0 vthp vinp vinn vthn refgen

* input drive around a copy of vcm, so the bench does not load the divider
ecm      cmref   0       vcm 0 1
vip      inp     cmref   dc 0 ac 0.5
ein      inn     cmref   inp cmref -1

* unit with both outputs held at vcm
vop      outp    cmref   dc 0 ac 0
von      outn    cmref   dc 0 ac 0
xunit    vdd 0 inp inn outp outn cmc vbn vbnc vbp vbpc ota
xcmfb    vdd 0 outp outn vcm cmc vbn vbnc vbp vbpc cmfb1

* gm3 and gm5 with their outputs held, for the loads they put on nodes 1 and 3
vi3      in3p    cmref   dc 0 ac 0
ei3      in3n    cmref   in3p cmref -1
vo3p     out3p   cmref   dc 0 ac 0
vo3n     out3n   cmref   dc 0 ac 0
xgm3     vdd 0 in3p in3n out3p out3n vcm vbn vbnc vbp vbpc gm3
vi5      in5p    cmref   dc 0 ac 0
ei5      in5n    cmref   in5p cmref -1
vo5p     out5p   cmref   dc 0 ac 0
vo5n     out5n   cmref   dc 0 ac 0
xgm5     vdd 0 in5p in5n out5p out5n vcm vbn vbnc vbp vbpc gm5

* array whose eight fixed plates are unit plates (nfix = 8), top at vcm
vtop     top     cmref   dc 0 ac 1
vbits    bits    0       {vdd}
xarray   top 0 bits bits bits bits bits bits cap_array nfix=8
.csparam supply={vdd}

.control
let w = 2*pi*10e6

* ladder
op
let vin = v(vinp) - v(vinn)
let vth = v(vthp) - v(vthn)
echo "vin_replica = $&vin"
echo "vth_replica = $&vth"

* Gm at 10 MHz with its phase, and the input capacitance a side, outputs held
alter vi3 ac = 0.5
alter vi5 ac = 0.5
ac lin 1 10meg 10meg
let y21 = (i(vop) - i(von))/2
let gm_unit = mag(y21)
let tau_unit = -cph(y21)/w
echo "gm_unit = $&gm_unit"
echo "tau_unit = $&tau_unit"
let c = -imag(i(vip))/0.5/w
echo "cin_gm1 = $&c"
let c = -imag(i(vi3))/0.5/w
echo "cin_gm3 = $&c"
let c = -imag(i(vi5))/0.5/w
echo "cin_gm5 = $&c"
alter vi3 ac = 0
alter vi5 ac = 0

* array unit, every bit on: 71 unit plates
let c_all = -imag(i(vtop))/w
let c_unit = c_all/71
echo "c_unit = $&c_unit"

* output conductance a side, differential drive on the held outputs
alter vip ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1k 1k
let go_unit = real(i(von) - i(vop))
echo "go_unit = $&go_unit"

* output capacitance a side, CMFB sense gates included
alter vo3p ac = 0.5
alter vo3n ac = -0.5
alter vo5p ac = 0.5
alter vo5n ac = -0.5
ac lin 1 10meg 10meg
let c = imag(i(von) - i(vop))/w
echo "cout_gm1 = $&c"
let c = imag(i(vo3n) - i(vo3p))/w
echo "cout_gm3 = $&c"
let c = imag(i(vo5n) - i(vo5p))/w
echo "cout_gm5 = $&c"
alter vop ac = 0
alter von ac = 0
alter vo3p ac = 0
alter vo3n ac = 0
alter vo5p ac = 0
alter vo5n ac = 0

* every switch off, schematic, to compare with the fitted core arrays
alter vbits dc = 0
ac lin 1 10meg 10meg
let c_none = -imag(i(vtop))/w
set c_none_value = $&c_none
alter vbits dc = $&supply

* Large-signal Gm at plus and minus the ladder's Vin, the replica's own input.
* Offsets cancel in the difference.
let vip_high = op1.vin/2
let vip_low = -vip_high
set vip_high = $&vip_high
set vip_low = $&vip_low
alter vip dc = $vip_high
op
let iout = i(vop) - i(von)
set iout_high = $&iout
alter vip dc = $vip_low
op
let iout = i(vop) - i(von)
set iout_low = $&iout
let gm_replica = ($iout_high - $iout_low)/4/op1.vin
echo "gm_replica = $&gm_replica"
let c_none = $c_none_value
echo "c_array8_code0 = $&c_none"
.endc
.end
