track bench: background tracking after start-up and walks from the manual code
*------------------------------------------------------------------------------
* track.sp  Tracking after start-up: dead band and walks
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_clock={1/fclk}
.csparam edge_time={edge}

* The tracking runs take reltol 1e-3 over the project's 1e-4, in about two
* thirds of the CPU time. At tt both gave start-up code 21 and no bad or hold
* step.
.options reltol=1e-3

* Every run starts from a steady supply and releases the reset at 2.2 cycles,
* so clock edge n after the release falls at (n + 2.5) cycles and start-up
* ends on edge 56. The first tracking decision is taken on edge 60. Power-up
* itself is the notch bench's.
.csparam t_release_later={2.2/fclk}

* Start-up run: three tracking pairs follow the calibration.
.csparam t_stop_startup={2.2/fclk+86/fclk}

* A step takes 12 cycles, because the decision after a core change is void.
* Walk run: the manual code is released at 60 cycles, set again at 110 and
* released at 114. Each walk of four steps ends by 44 cycles after its
* release, and a hold decision follows it.
.csparam t_free_up={60/fclk}
.csparam t_code_down={70/fclk}
.csparam t_set_down={110/fclk}
.csparam t_free_down={114/fclk}
.csparam t_stop_walk={174/fclk}

* Source at vcm, with no input in the transients
vsp sp vcm 0
vsn sn vcm 0

.control
save core5 core4 core3 core2 core1 core0 done ovr_en

*------------------------------------------------------------------------------
* Start-up and tracking at the corner temperature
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
let done_level = v(done) gt half
wrdata hold.txt core_code done_level

let last = length(time) - 1
let held = core_code[last]
echo "held_code = $&held"

*------------------------------------------------------------------------------
* Manual code levels
*------------------------------------------------------------------------------
* Each analysis starts a new plot, so the levels are carried in variables.
let code_up = held + 4
if code_up gt 63
  let code_up = 63
end
let code_down = held - 4
if code_down lt 0
  let code_down = 0
end

let w = 64
foreach bit 5 4 3 2 1 0
  let w = w / 2
  let level = supply * (floor(code_up / w) - 2 * floor(code_up / (2 * w)))
  set up$bit = $&level
  let level = supply * (floor(code_down / w) - 2 * floor(code_down / (2 * w)))
  set down$bit = $&level
end

let t_edge = t_free_up + edge_time
set free_up = $&t_free_up
set free_up_end = $&t_edge
let t_edge = t_code_down + edge_time
set code_down_at = $&t_code_down
set code_down_end = $&t_edge
let t_edge = t_set_down + edge_time
set set_down = $&t_set_down
set set_down_end = $&t_edge
let t_edge = t_free_down + edge_time
set free_down = $&t_free_down
set free_down_end = $&t_edge

*------------------------------------------------------------------------------
* Walks from 4 units above and 4 units below the held code
*------------------------------------------------------------------------------
alter @vovr5[pwl] = [ 0 $up5 $code_down_at $up5 $code_down_end $down5 1 $down5 ]
alter @vovr4[pwl] = [ 0 $up4 $code_down_at $up4 $code_down_end $down4 1 $down4 ]
alter @vovr3[pwl] = [ 0 $up3 $code_down_at $up3 $code_down_end $down3 1 $down3 ]
alter @vovr2[pwl] = [ 0 $up2 $code_down_at $up2 $code_down_end $down2 1 $down2 ]
alter @vovr1[pwl] = [ 0 $up1 $code_down_at $up1 $code_down_end $down1 1 $down1 ]
alter @vovr0[pwl] = [ 0 $up0 $code_down_at $up0 $code_down_end $down0 1 $down0 ]
alter @vovr[pwl] = [ 0 $supply_v $free_up $supply_v $free_up_end 0 $set_down 0 $set_down_end $supply_v $free_down $supply_v $free_down_end 0 1 0 ]
tran 0.5n $&t_stop_walk 0 2n
let half = supply / 2
let core_code = 32*(v(core5) gt half) + 16*(v(core4) gt half) + 8*(v(core3) gt half) + 4*(v(core2) gt half) + 2*(v(core1) gt half) + (v(core0) gt half)
let override_level = v(ovr_en) gt half
wrdata walk.txt core_code override_level

.endc
.end
