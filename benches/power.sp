power bench: supply power of the whole IP with the clock running
*------------------------------------------------------------------------------
* power.sp  Average supply power during and after calibration
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_from={tramp+1u}
.csparam t_to={tramp+3u}

vsp sp vcm 0
vsn sn vcm 0

.control
save vdd#branch
tran 1n $&t_to 0 2n
meas tran supply_current avg vdd#branch from=$&t_from to=$&t_to
let power_mw = -supply_current * supply * 1000
echo "power_mw = $&power_mw"
.endc
.end
