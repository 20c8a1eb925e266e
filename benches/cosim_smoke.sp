Controller alone in d_cosim, sequence check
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
vclk  clk   0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst  rst_n 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})

* Comparator answers, 1 for bits 5, 3 and 0
* Each level is set half a cycle after that bit's strobe and held to the next.
vcmp cmp 0 pwl(0 0
+ {38*tclk} 0      {38*tclk+tedge} {vdd}
+ {42*tclk} {vdd}  {42*tclk+tedge} 0
+ {46*tclk} 0      {46*tclk+tedge} {vdd}
+ {50*tclk} {vdd}  {50*tclk+tedge} 0
+ {58*tclk} 0      {58*tclk+tedge} {vdd})

* Bridges
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                           t_rise=100p t_fall=100p)

ain  [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
aout [c5_d c4_d c3_d c2_d c1_d c0_d rep_rst_d chop_d inen_d strobe_d done_d]
+    [c5 c4 c3 c2 c1 c0 rep_rst chop inen strobe done] to_analog

* Controller
* Element 0 of each list is the top bit of din and dout of notch_cal_cosim.
acal [clk_d rst_n_d cmp_d]
+    [c5_d c4_d c3_d c2_d c1_d c0_d rep_rst_d chop_d inen_d strobe_d done_d] cal
.model cal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_cal.vvp"]
+                  delay=100p queue_size=128 irreversible=1)

.control
save clk rst_n c5 c4 c3 c2 c1 c0 rep_rst chop inen strobe done
let tstop = 64 * tclk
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

* Sampled levels half a cycle after every edge
* linearize makes a new plot, so the scalars cross over as shell variables.
set first_edge = $&t_first
set threshold  = $&half
linearize c5 c4 c3 c2 c1 c0 rep_rst chop inen strobe done
let t_first = $first_edge
let half    = $threshold
let step = time[1] - time[0]
let pattern = 41
let weight  = 32
let found   = 0
let sequence_errors = 0
let m = -1
while m <= 62
  let x_rst = 1
  let x_inen = 0
  let x_chop = 0
  let x_strobe = 0
  let x_done = 0
  let x_code = 32
  if m ge 34
    let j = m - 34
    let p = j - 4 * floor(j / 4)
    let x_code = found + weight
    if m ge 58
      let x_code = found
      let x_done = 1
    else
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
        let x_code = found
        if weight ge 1
          let x_code = found + weight
        end
        if m eq 57
          let x_done = 1
        end
      end
    end
  end
  let i = floor((t_first + (m - 0.5) * tclk) / step + 0.5)
  let s_code = 32*(c5[i] gt half) + 16*(c4[i] gt half) + 8*(c3[i] gt half) + 4*(c2[i] gt half) + 2*(c1[i] gt half) + (c0[i] gt half)
  let bad = ((rep_rst[i] gt half) ne x_rst) + ((inen[i] gt half) ne x_inen) + ((chop[i] gt half) ne x_chop)
  let bad = bad + ((strobe[i] gt half) ne x_strobe) + ((done[i] gt half) ne x_done) + (s_code ne x_code)
  if bad gt 0
    echo edge $&m wrong, code $&s_code against $&x_code
  end
  let sequence_errors = sequence_errors + (bad gt 0)
  let m = m + 1
end

let last = length(time) - 1
let code_found = 32*(c5[last] gt half) + 16*(c4[last] gt half) + 8*(c3[last] gt half) + 4*(c2[last] gt half) + 2*(c1[last] gt half) + (c0[last] gt half)
echo code_found = $&code_found
echo sequence_errors = $&sequence_errors
.endc
.end
