spur bench: output lines of background tracking with no input
*------------------------------------------------------------------------------
* spur.sp  Output spur of background tracking
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam edge_time={edge}

* reltol 1e-3 over the project's 1e-4, in about two thirds of the CPU time.
* Against 1e-4, the spur of the two samples at tt and at fast moved by 0.9 dB
* at most, and the worst (fast sample 1) by 0.12 dB.
.options reltol=1e-3

* The run starts from a steady supply and releases the reset at 2.2 cycles;
* power-up is the notch bench's. Calibration ends 57 cycles after the release,
* and 12 cycles of settling and a 32-cycle record (four tracking pairs) follow.
.csparam t_release_early={2.2/fclk}
.csparam t_stop={2.2/fclk+101/fclk}

vsp sp vcm 0
vsn sn vcm 0

.control
save outp outn strobe
set supply_v = $&supply
let t_edge = t_release_early + edge_time
set release_at = $&t_release_early
set release_end = $&t_edge
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
alter @vrstn[pwl] = [ 0 0 $release_at 0 $release_end $supply_v 1 $supply_v ]
tran 0.5n $&t_stop 0 2n

let half = supply / 2
let output = v(outp) - v(outn)
let strobe_level = v(strobe) gt half
wrdata spur.txt output strobe_level
.endc
.end
