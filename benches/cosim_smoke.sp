Controller alone in d_cosim, start-up, tracking and manual code sequence check
*------------------------------------------------------------------------------
* cosim_smoke.sp  notch_cal sequence and timing in d_cosim
*------------------------------------------------------------------------------

.param tclk  = {1/fclk}
.param trel  = {2.2*tclk}
.param tedge = 100p
.csparam tclk   = {tclk}
.param  supply = {vdd}
.csparam supply = {supply}

* Bench clock and reset
* Clock edge n after the reset release falls at (n + 2.5) tclk.
vclk  clk   0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst  rst_n 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})

*------------------------------------------------------------------------------
* Scripted comparator
*------------------------------------------------------------------------------
* Each answer is set half a cycle after its strobe and held to the next.
* Start-up: 1 for bits 5, 3 and 0 (code 41).
* Tracking, one answer a measurement from the first after start-up, with x
* for a decision that must be void (first after a core change, or override):
*   x 1 1  step up to 42      x 0 0  step down to 41
*   x 1 0  hold               0 1    hold
*   0 x    manual code 20 loaded
*   0 0  x 0 0  walk from 20 to 18      x 1 0  hold
*   0 x    manual code 63 loaded
*   1 1    hold at 63         0 0    step down to 62
*   x 0    pair cut short by track_en
*   1 1    after the idle edges, step up to 63
* Each x answer is the one that would move the core if the decision counted.
vcmp cmp 0 pwl(0 0
+ {38*tclk}  0      {38*tclk+tedge}  {vdd}
+ {42*tclk}  {vdd}  {42*tclk+tedge}  0
+ {46*tclk}  0      {46*tclk+tedge}  {vdd}
+ {50*tclk}  {vdd}  {50*tclk+tedge}  0
+ {58*tclk}  0      {58*tclk+tedge}  {vdd}
+ {74*tclk}  {vdd}  {74*tclk+tedge}  0
+ {86*tclk}  0      {86*tclk+tedge}  {vdd}
+ {94*tclk}  {vdd}  {94*tclk+tedge}  0
+ {102*tclk} 0      {102*tclk+tedge} {vdd}
+ {106*tclk} {vdd}  {106*tclk+tedge} 0
+ {122*tclk} 0      {122*tclk+tedge} {vdd}
+ {126*tclk} {vdd}  {126*tclk+tedge} 0
+ {134*tclk} 0      {134*tclk+tedge} {vdd}
+ {142*tclk} {vdd}  {142*tclk+tedge} 0
+ {154*tclk} 0      {154*tclk+tedge} {vdd}
+ {162*tclk} {vdd}  {162*tclk+tedge} 0
+ {170*tclk} 0      {170*tclk+tedge} {vdd}
+ {174*tclk} {vdd}  {174*tclk+tedge} 0
+ {183*tclk} 0      {183*tclk+tedge} {vdd})

*------------------------------------------------------------------------------
* Mode inputs
*------------------------------------------------------------------------------
* The manual code is 20 (010100) up to 144 tclk and 63 after it. ovr_en is
* high from 105 to 111 tclk and from 146 to 152 tclk, so each load lands inside
* a measurement and each release lands just before a decision edge.
* track_en is low from 173 to 178 tclk, so the upper half of a pair is dropped,
* five edges idle and the measurements start again out of their old phase.
vtrack track_en 0 pwl(0 {vdd} {173*tclk} {vdd} {173*tclk+tedge} 0 {178*tclk} 0 {178*tclk+tedge} {vdd})
vovr   ovr_en   0 pwl(0 0 {105*tclk} 0 {105*tclk+tedge} {vdd} {111*tclk} {vdd} {111*tclk+tedge} 0
+                         {146*tclk} 0 {146*tclk+tedge} {vdd} {152*tclk} {vdd} {152*tclk+tedge} 0)
vovr5  ovr5     0 pwl(0 0 {144*tclk} 0 {144*tclk+tedge} {vdd})
vovr4  ovr4     0 {vdd}
vovr3  ovr3     0 pwl(0 0 {144*tclk} 0 {144*tclk+tedge} {vdd})
vovr2  ovr2     0 {vdd}
vovr1  ovr1     0 pwl(0 0 {144*tclk} 0 {144*tclk+tedge} {vdd})
vovr0  ovr0     0 pwl(0 0 {144*tclk} 0 {144*tclk+tedge} {vdd})

*------------------------------------------------------------------------------
* Bridges and controller
*------------------------------------------------------------------------------
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=100p t_fall=100p)

ain  [clk rst_n cmp track_en ovr_en ovr5 ovr4 ovr3 ovr2 ovr1 ovr0]
+    [clk_d rst_n_d cmp_d track_en_d ovr_en_d ovr5_d ovr4_d ovr3_d ovr2_d ovr1_d ovr0_d] to_logic
aout [k5_d k4_d k3_d k2_d k1_d k0_d r5_d r4_d r3_d r2_d r1_d r0_d
+     rep_rst_d chop_d inen_d strobe_d done_d]
+    [k5 k4 k3 k2 k1 k0 r5 r4 r3 r2 r1 r0 rep_rst chop inen strobe done] to_analog

* Element 0 of each list is the top bit of din and dout of notch_cal_cosim.
acal [clk_d rst_n_d cmp_d track_en_d ovr_en_d ovr5_d ovr4_d ovr3_d ovr2_d ovr1_d ovr0_d]
+    [k5_d k4_d k3_d k2_d k1_d k0_d r5_d r4_d r3_d r2_d r1_d r0_d
+     rep_rst_d chop_d inen_d strobe_d done_d] cal
.model cal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_cal.vvp"]
+                  delay=100p queue_size=128 irreversible=1)

.control
save clk rst_n k5 k4 k3 k2 k1 k0 r5 r4 r3 r2 r1 r0 rep_rst chop inen strobe done
let tstop = 191 * tclk
tran 1n $&tstop

* Release and done
let half = supply / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_first   when v(clk)=$&half rise=1 td=$&t_release
meas tran t_done    when v(done)=$&half rise=1
meas tran t_open    when v(rep_rst)=$&half fall=1
meas tran t_strobe  when v(strobe)=$&half rise=1
let cal_cycles = floor((t_done - t_first) / tclk + 0.5) + 1
let window_ns  = (t_strobe - t_open) * 1e9
echo cal_cycles = $&cal_cycles
echo window_ns = $&window_ns

*------------------------------------------------------------------------------
* Expected sequence
*------------------------------------------------------------------------------
* linearize makes a new plot, so the scalars cross over as shell variables.
set first_edge = $&t_first
set threshold  = $&half
linearize k5 k4 k3 k2 k1 k0 r5 r4 r3 r2 r1 r0 rep_rst chop inen strobe done
let t_first = $first_edge
let half    = $threshold
let step = time[1] - time[0]

* Code changes after start-up, by the sample at which they show
compose rep_at  values 57 65 77 81 89 93 97 101 105 109 113 117 125 129 137 141 145 149 165 173 174 182
compose rep_to  values 41 42 43 41 42 41 42 41  42  20  21  19  20  18  19  18  19  63  62  63  62  63
compose core_at values 57 69 81 106 117 129 147 165 186
compose core_to values 41 42 41 20  19  18  63  62  63
let rep_changes  = length(rep_at)
let core_changes = length(core_at)

*------------------------------------------------------------------------------
* Sampled levels half a cycle after every edge
*------------------------------------------------------------------------------
* Sample m shows the state after clock edge m - 1.
let pattern = 41
let weight  = 32
let found   = 0
let x_rep   = 32
let x_core  = 32
let next_rep  = 0
let next_core = 0
let sequence_errors = 0
let code_found = -1
let m = -1
while m <= 188
  let x_rst = 1
  let x_inen = 0
  let x_chop = 0
  let x_strobe = 0
  let x_done = 0

  * Start-up
  if m ge 34
    let j = m - 34
    let p = j - 4 * floor(j / 4)
    if m le 57
      let x_rep = found + weight
      if p eq 0
        let x_rst = 0
        let x_inen = 1
      end
      if p eq 1
        let x_rst = 0
        let x_inen = 1
        let x_chop = 1
      end
      if p eq 2
        let x_rst = 0
        let x_chop = 1
        let x_strobe = 1
      end
      if p eq 3
        let kept = floor(pattern / weight) - 2 * floor(pattern / (2 * weight))
        let found = found + kept * weight
        let weight = weight / 2
        let x_rep = found + weight
      end
    end
  end

  * Tracking, one measurement every four edges, idle while track_en is low
  if m ge 57
    let x_done = 1
    let origin = 58
    if m ge 179
      let origin = 179
    end
    let p = (m - origin) - 4 * floor((m - origin) / 4)
    let active = (m ge 58) * ((m lt 174) + (m gt 178))
    if active gt 0
      if p eq 0
        let x_rst = 0
        let x_inen = 1
      end
      if p eq 1
        let x_rst = 0
        let x_inen = 1
        let x_chop = 1
      end
      if p eq 2
        let x_rst = 0
        let x_chop = 1
        let x_strobe = 1
      end
    end
    if next_rep lt rep_changes
      if rep_at[next_rep] eq m
        let x_rep = rep_to[next_rep]
        let next_rep = next_rep + 1
      end
    end
    if next_core lt core_changes
      if core_at[next_core] eq m
        let x_core = core_to[next_core]
        let next_core = next_core + 1
      end
    end
  end

  * Comparison
  let i = floor((t_first + (m - 0.5) * tclk) / step + 0.5)
  let s_core = 32*(k5[i] gt half) + 16*(k4[i] gt half) + 8*(k3[i] gt half) + 4*(k2[i] gt half) + 2*(k1[i] gt half) + (k0[i] gt half)
  let s_rep = 32*(r5[i] gt half) + 16*(r4[i] gt half) + 8*(r3[i] gt half) + 4*(r2[i] gt half) + 2*(r1[i] gt half) + (r0[i] gt half)
  let bad = ((rep_rst[i] gt half) ne x_rst) + ((inen[i] gt half) ne x_inen) + ((chop[i] gt half) ne x_chop)
  let bad = bad + ((strobe[i] gt half) ne x_strobe) + ((done[i] gt half) ne x_done)
  let bad = bad + (s_core ne x_core) + (s_rep ne x_rep)
  if bad gt 0
    echo edge $&m wrong, core $&s_core against $&x_core, replica $&s_rep against $&x_rep
  end
  let sequence_errors = sequence_errors + (bad gt 0)
  if m eq 57
    let code_found = s_core
  end
  let m = m + 1
end

echo code_found = $&code_found
echo sequence_errors = $&sequence_errors
.endc
.end
