model replica bench: one window of the replica at code 24, with its ladder and comparator
*------------------------------------------------------------------------------
* model_replica.sp  Replica ramp over one chopped window
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/replica.spice

* supply, reference current and code 24
vdd  vdd  0 {vdd}
iref vdd  iref 10u
vhi  hi   0 {vdd}
vlo  lo   0 0
xbias vdd 0 iref vcm vbn vbnc vbp vbpc bias
xref  vdd 0 vthp vinp vinn vthn refgen

* Controller edges, 100 ps, as registered outputs give them. Reset falls and
* the window opens at 100 ns, chop rises one period later and the strobe rises
* as the window shuts. The precharge before it is no shorter than in a run.
.param t_open = 100n
.param edge = 100p
vrst  rep_rst 0 pwl(0 {vdd} {t_open} {vdd} {t_open+edge} 0)
vinen inen    0 pwl(0 0 {t_open} 0 {t_open+edge} {vdd} {t_open+2/fclk} {vdd} {t_open+2/fclk+edge} 0)
vchop chop    0 pwl(0 0 {t_open+1/fclk} 0 {t_open+1/fclk+edge} {vdd})
vstb  strobe  0 pwl(0 0 {t_open+2/fclk} 0 {t_open+2/fclk+edge} {vdd})

* replica with its node wiring, as in the IP, and the comparator
xrep vdd 0 lo lo lo hi hi lo rep_rst chop inen vthp vinp vinn vthn
+ repp repn vcm vbn vbnc vbp vbpc replica
cwrp repp 0 {replica_wire}
cwrn repn 0 {replica_wire}
xds  vdd 0 strobe strobe_b dbuf
xcmp vdd 0 repp repn strobe_b q strongarm

.csparam supply={vdd}
.csparam t_open={t_open}
.csparam window={2/fclk}
.save v(repp) v(repn) v(xcmp.ck) v(vinp) v(vinn) v(vthp) v(vthn)

.control
let t_stop = t_open + window + 10n
set t_stop = $&t_stop
tran 50p $t_stop

* The ramp is read 0.2 ns before the comparator clock rises, after the array is
* cut off and before the comparator kicks it.
let d = v(repp) - v(repn)
let ladder_in = v(vinp) - v(vinn)
let ladder_th = v(vthp) - v(vthn)
let half = supply/2
let t = t_open + window
meas tran t_clock when v(xcmp.ck)=$&half rise=1 td=$&t
let t_read = t_clock - 0.2n
let t = t_open - 0.1n
meas tran d_start find d at=$&t
meas tran d_end find d at=$&t_read
let t = t_open + window/2
meas tran vin_window find ladder_in at=$&t
let t = t_open - 0.1n
meas tran vth_window find ladder_th at=$&t
let ramp = d_end - d_start
echo "ramp_code24 = $&ramp"
echo "start_code24 = $&d_start"
echo "vin_window = $&vin_window"
echo "vth_window = $&vth_window"
.endc
.end
