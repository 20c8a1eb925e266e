model replica node bench: the replica alone, node readings and the charge that the chop moves
*------------------------------------------------------------------------------
* model_replica_node.sp  Replica alone: node, leak and chop charge
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/replica.spice

* supply, reference current and ladder
vdd  vdd  0 {vdd}
iref vdd  iref 10u
xbias vdd 0 iref vcm vbn vbnc vbp vbpc bias
xref  vdd 0 vthp vinp vinn vthn refgen

* replica code
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0

* Integrating (window open, chop low), the state that sets the code. The chop
* rises only in the transient at the end.
.param t_chop=20n edge=100p
.csparam t_chop={t_chop}
vrst  rep_rst 0 0
vchop chop    0 pwl(0 0 {t_chop} 0 {t_chop+edge} {vdd})
vinen inen    0 {vdd}
vstb  strobe  0 0

* replica with its node wiring and the comparator in reset, as in the IP
xrep vdd 0 r0 r1 r2 r3 r4 r5 rep_rst chop inen vthp vinp vinn vthn
+ repp repn vcm vbn vbnc vbp vbpc replica
cwrp repp 0 {replica_wire}
cwrn repn 0 {replica_wire}
xds  vdd 0 strobe strobe_b dbuf
xcmp vdd 0 repp repn strobe_b q strongarm

* Vin taps shorted for the readings, and the outputs held through 100 kohm at a
* copy of vcm, as in the nodecap bench
rvin vinp vinn 1e-3
ehold hold 0 vcm 0 1
rrp repp hold {rhold}
rrn repn hold {rhold}
.param rhold=100k
.csparam rhold={rhold}

* +1 A into repp and -1 A into repn, and the same into the gm outputs
irp 0 repp dc 0 ac 1
irn 0 repn dc 0 ac -1
igp 0 xrep.gout_p dc 0 ac 0
ign 0 xrep.gout_n dc 0 ac 0
.csparam supply={vdd}

* Outputs held at the copy of vcm for the transient, open for the readings
vhp repp hp 0
vhn repn hn 0
rhp hp hold 1e12
rhn hn hold 1e12

.control
let w = 2*pi*10e6

*------------------------------------------------------------------------------
* Node at codes 0, 21, 42 and 63, which set each bit on and off twice
*------------------------------------------------------------------------------
foreach code 0 21 42 63
  let bits = $code
  let level5 = floor(bits/32)
  let bits = bits - 32*level5
  let level4 = floor(bits/16)
  let bits = bits - 16*level4
  let level3 = floor(bits/8)
  let bits = bits - 8*level3
  let level2 = floor(bits/4)
  let bits = bits - 4*level2
  let level1 = floor(bits/2)
  let level0 = bits - 2*level1
  let volts = supply*level5
  set volts5 = $&volts
  let volts = supply*level4
  set volts4 = $&volts
  let volts = supply*level3
  set volts3 = $&volts
  let volts = supply*level2
  set volts2 = $&volts
  let volts = supply*level1
  set volts1 = $&volts
  let volts = supply*level0
  set volts0 = $&volts
  alter vr5 dc = $volts5
  alter vr4 dc = $volts4
  alter vr3 dc = $volts3
  alter vr2 dc = $volts2
  alter vr1 dc = $volts1
  alter vr0 dc = $volts0
  ac lin 1 10Meg 10Meg
  let c = imag(2/(v(repp) - v(repn)))/w
  echo "crep_code$code = $&c"
end

*------------------------------------------------------------------------------
* Leak while integrating, hold resistors taken out
*------------------------------------------------------------------------------
ac lin 1 1k 1k
let g = real(2/(v(repp) - v(repn))) - 1/rhold
echo "g_replica = $&g"

*------------------------------------------------------------------------------
* Window shut: the gm side leaves the node
*------------------------------------------------------------------------------
* What the window adds to the node is the gm side of the output switches and
* the channels of the switches that are on.
ac lin 1 10Meg 10Meg
let c_open = imag(2/(v(repp) - v(repn)))/w
set c_open_value = $&c_open
alter vinen dc = 0
ac lin 1 10Meg 10Meg
let c_shut = imag(2/(v(repp) - v(repn)))/w
let c_open = $c_open_value
let c_window = c_open - c_shut
echo "c_window = $&c_window"

* gm side alone, switches off
alter @irp[acmag] = 0
alter @irn[acmag] = 0
alter @igp[acmag] = 1
alter @ign[acmag] = -1
ac lin 1 10Meg 10Meg
let c = imag(2/(v(xrep.gout_p) - v(xrep.gout_n)))/w
echo "c_gm_side = $&c"
alter @igp[acmag] = 0
alter @ign[acmag] = 0
alter vinen dc = $&supply

*------------------------------------------------------------------------------
* Charge of one chop edge, outputs held at vcm
*------------------------------------------------------------------------------
* With the outputs held, the chop moves no charge between the array nodes, and
* what it costs is the input swap, the break before make and the charge of the
* gm side at the output switches' own drop. The current is taken as steady
* before the edge and 25 ns after it.
alter rvin = 1e12
alter rhp = 1e-3
alter rhn = 1e-3
tran 50p 60n
let current = (i(vhp) - i(vhn))/2
let t_from = t_chop - 15n
let t_edge = t_chop - 1n
let t_settled = t_chop + 25n
let t_last = t_chop + 40n
meas tran q_before integ current from=$&t_from to=$&t_edge
meas tran q_edge integ current from=$&t_edge to=$&t_settled
meas tran q_after integ current from=$&t_settled to=$&t_last
let i_before = q_before/(t_edge - t_from)
let i_after = q_after/(t_last - t_settled)
let q_chop = q_edge - i_before*(t_chop - t_edge) - i_after*(t_settled - t_chop)
let i_replica = (i_before + i_after)/2
echo "i_replica = $&i_replica"
echo "q_chop = $&q_chop"
.endc
.end
