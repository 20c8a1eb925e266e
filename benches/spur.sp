spur bench: output lines of background tracking with no input
*------------------------------------------------------------------------------
* spur.sp  Output spur of background tracking
*------------------------------------------------------------------------------
.include benches/harness.spice

* Calibration ends 57 cycles after the release. 12 cycles of settling and a
* 32-cycle record (four tracking pairs) follow.
.csparam t_stop={trelease+101/fclk}
.csparam supply={vdd}

vsp sp vcm 0
vsn sn vcm 0

.control
save outp outn strobe
tran 0.5n $&t_stop 0 2n

let half = supply / 2
let output = v(outp) - v(outn)
let strobe_level = v(strobe) gt half
wrdata spur.txt output strobe_level
.endc
.end
