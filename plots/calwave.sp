calwave bench: power-up and start-up calibration, replica and controller waveforms
*------------------------------------------------------------------------------
* calwave.sp  Calibration waveform for the datasheet
*------------------------------------------------------------------------------
.include benches/harness.spice
.csparam supply={vdd}
.csparam t_stop={trelease+70/fclk}
.csparam t_release={trelease}
.csparam t_clock={1/fclk}

* No input: the source legs sit at vcm
vsp sp vcm 0
vsn sn vcm 0

.control
save rep_rst chop inen strobe cmp done rep5 rep4 rep3 rep2 rep1 rep0 core5 core4 core3 core2 core1 core0 xdut.repp xdut.repn xdut.vthp xdut.vthn
tran 0.5n $&t_stop 0 2n

*------------------------------------------------------------------------------
* Codes and replica voltage
*------------------------------------------------------------------------------
let half = supply / 2
let rep_code = 32*(v(rep5) gt half) + 16*(v(rep4) gt half) + 8*(v(rep3) gt half) + 4*(v(rep2) gt half) + 2*(v(rep1) gt half) + (v(rep0) gt half)
let core_code = 32*(v(core5) gt half) + 16*(v(core4) gt half) + 8*(v(core3) gt half) + 4*(v(core2) gt half) + 2*(v(core1) gt half) + (v(core0) gt half)
let replica = v(xdut.repp) - v(xdut.repn)
let threshold = v(xdut.vthp) - v(xdut.vthn)
let rep_rst_level = v(rep_rst) / supply
let inen_level = v(inen) / supply
let chop_level = v(chop) / supply
let strobe_level = v(strobe) / supply
let cmp_level = v(cmp) / supply
let done_level = v(done) / supply

set wr_singlescale
set wr_vecnames
wrdata calwave.txt replica threshold rep_code core_code rep_rst_level inen_level chop_level strobe_level cmp_level done_level

meas tran t_done when v(done)=$&half rise=1
let cal_cycles = floor((t_done - t_release) / t_clock + 0.5)
let last = length(time) - 1
let code_found = core_code[last]
echo "cal_cycles = $&cal_cycles"
echo "code_found = $&code_found"
.endc
.end
