*------------------------------------------------------------------------------
* harness.spice  Power-up, clock, controller and loads around the IP
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/gm3.spice
.include spice/gm5.spice
.include spice/core.spice
.include spice/biquad.spice
.include spice/replica.spice
.include spice/notch.spice
.param tramp=1u trelease=1.05u edge=100p

*------------------------------------------------------------------------------
* Supply from 0 V, reference, source and ADC load
*------------------------------------------------------------------------------
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* The reference current has the compliance of a source fed from vdd, so it
* cannot push the iref pin above the ramping supply.
biref vdd iref i = 10u * tanh(max(v(vdd, iref), 0) / 50m)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cadp outp 0 {cadc}
cadn outn 0 {cadc}

xdut vdd 0 inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 rep_rst chop inen strobe cmp notch

*------------------------------------------------------------------------------
* Clock and reset
*------------------------------------------------------------------------------
vclk clk 0 pulse(0 {vdd} {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
vrstn rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})

*------------------------------------------------------------------------------
* Controller (Verilator build, which starts again for each analysis)
*------------------------------------------------------------------------------
ain [clk rst_n cmp] [d_clk d_rst_n d_cmp] to_logic
acal [d_clk d_rst_n d_cmp]
+ [k_c5 k_c4 k_c3 k_c2 k_c1 k_c0 k_rep_rst k_chop k_inen k_strobe k_done] notch_cal
.model notch_cal d_cosim(simulation="$ROOT/build/rtl/notch_cal_cosim.so"
+ delay=100p queue_size=128 irreversible=1)

* Hold levels for an AC analysis after the transient
* d_cosim drives every output low at an operating point, so the found code and
* rep_rst are set here with alter once the transient is over. Each output passes
* one OR gate, so every window edge keeps the same delay.
vh5 h5 0 0
vh4 h4 0 0
vh3 h3 0 0
vh2 h2 0 0
vh1 h1 0 0
vh0 h0 0 0
vhrst hrst 0 0
vlow low 0 0
ahold [h5 h4 h3 h2 h1 h0 hrst low] [d_h5 d_h4 d_h3 d_h2 d_h1 d_h0 d_hrst d_low] to_logic
aor5 [k_c5 d_h5] d_c5 merge
aor4 [k_c4 d_h4] d_c4 merge
aor3 [k_c3 d_h3] d_c3 merge
aor2 [k_c2 d_h2] d_c2 merge
aor1 [k_c1 d_h1] d_c1 merge
aor0 [k_c0 d_h0] d_c0 merge
aorrst [k_rep_rst d_hrst] d_rep_rst merge
aorchop [k_chop d_low] d_chop merge
aorinen [k_inen d_low] d_inen merge
aorstrobe [k_strobe d_low] d_strobe merge
aordone [k_done d_low] d_done merge
aout [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rep_rst d_chop d_inen d_strobe d_done]
+ [c5 c4 c3 c2 c1 c0 rep_rst chop inen strobe done] to_analog

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model merge d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise={edge} t_fall={edge})
