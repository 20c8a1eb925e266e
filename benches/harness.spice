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

* KLU in place of Sparse 1.3: the notch bench at tt on one thread took 37 s of
* transient with KLU against 46 s with Sparse, and found the same code. The
* noise bench does not include this file and keeps Sparse, as KLU breaks .noise.
.options klu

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

xdut vdd 0 inp inn outp outn iref vcm core0 core1 core2 core3 core4 core5
+ rep0 rep1 rep2 rep3 rep4 rep5 rep_rst chop inen strobe cmp notch

* ngspice's gmin and source stepping lose the operating point of the whole IP
* at slow and fall back to a pseudo-transient, which leaves the off bottom
* plates wherever it ends. A rough map of the analog nodes lets Newton converge
* (failure note F13). Write it again with benches/nodeset.py after a change to
* the circuit. A stale map only brings the fallback back.
.include benches/nodeset.spice

*------------------------------------------------------------------------------
* Clock and reset
*------------------------------------------------------------------------------
vclk clk 0 pulse(0 {vdd} {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
vrstn rst_n 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})

* Tracking on, manual code off
vtrack track_en 0 {vdd}
vovr   ovr_en   0 0
vovr5  ovr5     0 0
vovr4  ovr4     0 0
vovr3  ovr3     0 0
vovr2  ovr2     0 0
vovr1  ovr1     0 0
vovr0  ovr0     0 0

*------------------------------------------------------------------------------
* Controller (Verilator build, which starts again for each analysis)
*------------------------------------------------------------------------------
ain [clk rst_n cmp track_en ovr_en ovr5 ovr4 ovr3 ovr2 ovr1 ovr0]
+ [d_clk d_rst_n d_cmp d_track_en d_ovr_en d_ovr5 d_ovr4 d_ovr3 d_ovr2 d_ovr1 d_ovr0] to_logic
acal [d_clk d_rst_n d_cmp d_track_en d_ovr_en d_ovr5 d_ovr4 d_ovr3 d_ovr2 d_ovr1 d_ovr0]
+ [k_core5 k_core4 k_core3 k_core2 k_core1 k_core0 k_rep5 k_rep4 k_rep3 k_rep2 k_rep1 k_rep0
+ k_rep_rst k_chop k_inen k_strobe k_done] notch_cal
.model notch_cal d_cosim(simulation="$ROOT/build/rtl/notch_cal_cosim.so"
+ delay=100p queue_size=128 irreversible=1)

* Hold levels for an AC analysis after the transient
* d_cosim drives every output low at an operating point, so the core code and
* the replica's code and controls are set here with alter once the transient is
* over. Each output passes one gate, so every window edge and code bit keeps the
* same delay. The gate of rep_rst is an XOR, which acts as an OR while the
* controller is idle at an operating point, and which takes the replica out of
* the controller's reset in a transient that holds rst_n low.
vh5 h5 0 0
vh4 h4 0 0
vh3 h3 0 0
vh2 h2 0 0
vh1 h1 0 0
vh0 h0 0 0
vhrst hrst 0 0
vhr5 hr5 0 0
vhr4 hr4 0 0
vhr3 hr3 0 0
vhr2 hr2 0 0
vhr1 hr1 0 0
vhr0 hr0 0 0
vhchop hchop 0 0
vhinen hinen 0 0
vhstrobe hstrobe 0 0
vlow low 0 0
ahold [h5 h4 h3 h2 h1 h0 hrst hr5 hr4 hr3 hr2 hr1 hr0 hchop hinen hstrobe low]
+ [d_h5 d_h4 d_h3 d_h2 d_h1 d_h0 d_hrst d_hr5 d_hr4 d_hr3 d_hr2 d_hr1 d_hr0 d_hchop d_hinen
+ d_hstrobe d_low] to_logic
aorc5 [k_core5 d_h5] d_core5 merge
aorc4 [k_core4 d_h4] d_core4 merge
aorc3 [k_core3 d_h3] d_core3 merge
aorc2 [k_core2 d_h2] d_core2 merge
aorc1 [k_core1 d_h1] d_core1 merge
aorc0 [k_core0 d_h0] d_core0 merge
aorr5 [k_rep5 d_hr5] d_rep5 merge
aorr4 [k_rep4 d_hr4] d_rep4 merge
aorr3 [k_rep3 d_hr3] d_rep3 merge
aorr2 [k_rep2 d_hr2] d_rep2 merge
aorr1 [k_rep1 d_hr1] d_rep1 merge
aorr0 [k_rep0 d_hr0] d_rep0 merge
aorrst [k_rep_rst d_hrst] d_rep_rst flip
aorchop [k_chop d_hchop] d_chop merge
aorinen [k_inen d_hinen] d_inen merge
aorstrobe [k_strobe d_hstrobe] d_strobe merge
aordone [k_done d_low] d_done merge
aout [d_core5 d_core4 d_core3 d_core2 d_core1 d_core0 d_rep5 d_rep4 d_rep3 d_rep2 d_rep1 d_rep0
+ d_rep_rst d_chop d_inen d_strobe d_done]
+ [core5 core4 core3 core2 core1 core0 rep5 rep4 rep3 rep2 rep1 rep0
+ rep_rst chop inen strobe done] to_analog

.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model merge d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model flip d_xor(rise_delay=10p fall_delay=10p input_load=1f)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise={edge} t_fall={edge})
