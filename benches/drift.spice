*------------------------------------------------------------------------------
* drift.spice  Calibrate, move the die, track, then AC
*------------------------------------------------------------------------------
.csparam supply={vdd}
.csparam edge_time={edge}
.csparam die={die}

* The drift runs take reltol 1e-3 over the project's 1e-4. At tt both drift
* runs reached the same codes and the same notch either way, in about two
* thirds of the CPU time.
.options reltol=1e-3

* Both runs start from a steady supply and release the reset at 2.2 cycles;
* power-up is the notch bench's. Start-up ends 57 cycles after the release.
.csparam t_release_later={2.2/fclk}
.csparam t_stop_startup={2.2/fclk+60/fclk}

* After the move the held code comes back through the manual code, released
* at 60 cycles, with room for 13 steps of 12 cycles and a hold decision.
.csparam t_free={60/fclk}
.csparam t_stop_drift={228/fclk}

* circuit temperature, read back from the start-up run
bdie die_temp 0 v=temper

vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
save core5 core4 core3 core2 core1 core0 done ovr_en outp outn inp inn die_temp

*------------------------------------------------------------------------------
* Start-up at the corner temperature
*------------------------------------------------------------------------------
set supply_v = $&supply
let t_edge = t_release_later + edge_time
set release_at = $&t_release_later
set release_end = $&t_edge
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
alter @vrstn[pwl] = [ 0 0 $release_at 0 $release_end $supply_v 1 $supply_v ]
tran 0.5n $&t_stop_startup 0 2n
let half = supply / 2
let core_code = 32*(v(core5) gt half) + 16*(v(core4) gt half) + 8*(v(core3) gt half) + 4*(v(core2) gt half) + 2*(v(core1) gt half) + (v(core0) gt half)
let corner_temp = v(die_temp)
wrdata held.txt core_code corner_temp

let last = length(time) - 1
let held = core_code[last]
let moved = abs(corner_temp[0] - die) gt 0.5
echo "held_code = $&held"

let w = 64
foreach bit 5 4 3 2 1 0
  let w = w / 2
  let level = supply * (floor(held / w) - 2 * floor(held / (2 * w)))
  set held$bit = $&level
end

*------------------------------------------------------------------------------
* Die moved: the core tracks from the code it held
*------------------------------------------------------------------------------
* A corner already at the die temperature has nothing to track, so its AC is
* taken at the held code. The controller starts again with each analysis.
if moved
  let t_edge = t_free + edge_time
  set free_at = $&t_free
  set free_end = $&t_edge
  set die_c = $&die
  alter @vovr5[pwl] = [ 0 $held5 1 $held5 ]
  alter @vovr4[pwl] = [ 0 $held4 1 $held4 ]
  alter @vovr3[pwl] = [ 0 $held3 1 $held3 ]
  alter @vovr2[pwl] = [ 0 $held2 1 $held2 ]
  alter @vovr1[pwl] = [ 0 $held1 1 $held1 ]
  alter @vovr0[pwl] = [ 0 $held0 1 $held0 ]
  alter @vovr[pwl] = [ 0 $supply_v $free_at $supply_v $free_end 0 1 0 ]
  option temp=$die_c
  tran 0.5n $&t_stop_drift 0 2n
  let half = supply / 2
  let core_code = 32*(v(core5) gt half) + 16*(v(core4) gt half) + 8*(v(core3) gt half) + 4*(v(core2) gt half) + 2*(v(core1) gt half) + (v(core0) gt half)
  let override_level = v(ovr_en) gt half
  wrdata walk.txt core_code override_level
  let last = length(time) - 1
end
let reached = core_code[last]
echo "drift_code = $&reached"

*------------------------------------------------------------------------------
* AC at the code reached
*------------------------------------------------------------------------------
foreach bit 5 4 3 2 1 0
  let level = supply * (v(core$bit)[last] gt half)
  alter vh$bit dc = $&level
end
alter vhrst dc = $supply_v
ac dec 200 1Meg 60Meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h_real = real(h)
let h_imag = imag(h)
wrdata ac_drift.txt h_real h_imag
.endc
