replica block bench: one calibration bit by hand at codes 16, 24 and 32
*------------------------------------------------------------------------------
* replica.sp  One calibration bit of the replica at fixed codes
*------------------------------------------------------------------------------
.include spice/gm1.spice
.include spice/replica.spice

* supply, reference current and codes
vdd  vdd  0 {vdd}
iref vdd  iref 10u
vhi  hi   0 {vdd}
vlo  lo   0 0
xbias vdd 0 iref vcm vbn vbnc vbp vbpc bias

* Controller outputs as registered edges, 20 MHz, one bit every four cycles.
* Edges e1, e2, e3 of the second bit fall at 655, 705 and 755 ns.
vrst  rep_rst 0 pulse({vdd} 0 455n 100p 100p 149.9n 200n)
vinen inen    0 pulse(0 {vdd} 455n 100p 100p 99.9n 200n)
vchop chop    0 pulse(0 {vdd} 505n 100p 100p 99.9n 200n)
vstb  strobe  0 pulse(0 {vdd} 555n 100p 100p 49.9n 200n)

* code 16
xref16 vdd 0 vthp16 vinp16 vinn16 vthn16 refgen
xrep16 vdd 0 lo lo lo lo hi lo rep_rst chop inen vthp16 vinp16 vinn16 vthn16
+ p16 n16 vcm vbn vbnc vbp vbpc replica
xds16  vdd 0 strobe stb16 dbuf
xcmp16 vdd 0 p16 n16 stb16 q16 strongarm
cw16p p16 0 {replica_wire}
cw16n n16 0 {replica_wire}

* code 24
xref24 vdd 0 vthp24 vinp24 vinn24 vthn24 refgen
xrep24 vdd 0 lo lo lo hi hi lo rep_rst chop inen vthp24 vinp24 vinn24 vthn24
+ p24 n24 vcm vbn vbnc vbp vbpc replica
xds24  vdd 0 strobe stb24 dbuf
xcmp24 vdd 0 p24 n24 stb24 q24 strongarm
cw24p p24 0 {replica_wire}
cw24n n24 0 {replica_wire}

* code 32
xref32 vdd 0 vthp32 vinp32 vinn32 vthn32 refgen
xrep32 vdd 0 lo lo lo lo lo hi rep_rst chop inen vthp32 vinp32 vinn32 vthn32
+ p32 n32 vcm vbn vbnc vbp vbpc replica
xds32  vdd 0 strobe stb32 dbuf
xcmp32 vdd 0 p32 n32 stb32 q32 strongarm
cw32p p32 0 {replica_wire}
cw32n n32 0 {replica_wire}

* code 24 with a deliberate 5 mV gm input offset, in a testbench copy of the
* replica level, to show that the chopped window cancels it
.subckt replica_offset vdd vss b0 b1 b2 b3 b4 b5 rep_rst chop inen vthp vinp vinn vthn
+ outp outn vcm vbn vbnc vbp vbpc nfix={replica_nfix}
xdrst  vdd vss rep_rst rst    dbuf
xdchop vdd vss chop    chopd  dbuf
xden   vdd vss inen    inend  dbuf
xsw vdd vss rst chopd inend vthp vinp vinn vthn vcm gin_p gin_n gout_p gout_n
+ outp outn replica_sw
vos gin_p gin_os dc 5m
xgm vdd vss gin_os gin_n gout_p gout_n vcm vbn vbnc vbp vbpc gm1
xcp outp vss b0 b1 b2 b3 b4 b5 cap_array nfix={nfix}
xcn outn vss b0 b1 b2 b3 b4 b5 cap_array nfix={nfix}
xwp outp vss xcp.bot0 xcp.bot1 xcp.bot2 xcp.bot3 xcp.bot4 xcp.bot5 array_wiring
xwn outn vss xcn.bot0 xcn.bot1 xcn.bot2 xcn.bot3 xcn.bot4 xcn.bot5 array_wiring
xdummy vdd vss outp outn dummy_out dummy_out vcm vbn vbnc vbp vbpc gm1
.ends replica_offset

xrefos vdd 0 vthpos vinpos vinnos vthnos refgen
xrepos vdd 0 lo lo lo hi hi lo rep_rst chop inen vthpos vinpos vinnos vthnos
+ pos nos vcm vbn vbnc vbp vbpc replica_offset
xdsos  vdd 0 strobe stbos dbuf
xcmpos vdd 0 pos nos stbos qos strongarm
cwosp pos 0 {replica_wire}
cwosn nos 0 {replica_wire}

.save v(p16) v(n16) v(p24) v(n24) v(p32) v(n32) v(q16) v(q24) v(q32)
+ v(xcmp16.ck) v(xcmp24.ck) v(xcmp32.ck) v(vdd) v(pos) v(nos) v(qos) v(xcmpos.ck)
+ v(vthp24) v(vthn24)

.control
tran 50p 800n

* Second bit: window from e1 = 655 ns to the strobe at e3 = 755 ns. The ramp is
* read 0.2 ns before the comparator clock rises, after the array is cut off and
* before the comparator kicks it.
let d = v(p16)-v(n16)
meas tran tck    when v(xcmp16.ck)=0.9 rise=1 td=755n
meas tran dstart find d at=654.9n
let tread = tck-0.2n
meas tran dstb   find d at=$&tread
meas tran qv     find v(q16) at=775n
meas tran vsup   find v(vdd) at=775n
let r16 = (dstb-dstart)*1e3
let dmv = dstb*1e3
let tcmp = (tck-755.05n)*1e9
let qbit = qv/vsup
let s16 = -dstart*1e3
echo "ramp_mv_code16 = $&r16"
echo "dstrobe_mv_code16 = $&dmv"
echo "tsample_ns_code16 = $&tcmp"
echo "cmp_code16 = $&qbit"

let d = v(p24)-v(n24)
meas tran tck    when v(xcmp24.ck)=0.9 rise=1 td=755n
meas tran dstart find d at=654.9n
let tread = tck-0.2n
meas tran dstb   find d at=$&tread
meas tran qv     find v(q24) at=775n
meas tran vsup   find v(vdd) at=775n
let r24 = (dstb-dstart)*1e3
let dmv = dstb*1e3
let d24 = dmv
let tcmp = (tck-755.05n)*1e9
let qbit = qv/vsup
let s24 = -dstart*1e3
let tap = v(vthp24)-v(vthn24)
meas tran vtap   find tap at=654.9n
let precharge_error_mv = (dstart+vtap)*1e3
echo "ramp_mv_code24 = $&r24"
echo "precharge_error_mv_code24 = $&precharge_error_mv"
echo "dstrobe_mv_code24 = $&dmv"
echo "tsample_ns_code24 = $&tcmp"
echo "cmp_code24 = $&qbit"

let d = v(p32)-v(n32)
meas tran tck    when v(xcmp32.ck)=0.9 rise=1 td=755n
meas tran dstart find d at=654.9n
let tread = tck-0.2n
meas tran dstb   find d at=$&tread
meas tran qv     find v(q32) at=775n
meas tran vsup   find v(vdd) at=775n
let r32 = (dstb-dstart)*1e3
let dmv = dstb*1e3
let tcmp = (tck-755.05n)*1e9
let qbit = qv/vsup
let s32 = -dstart*1e3
echo "ramp_mv_code32 = $&r32"
echo "dstrobe_mv_code32 = $&dmv"
echo "tsample_ns_code32 = $&tcmp"
echo "cmp_code32 = $&qbit"

let d = v(pos)-v(nos)
meas tran tck    when v(xcmpos.ck)=0.9 rise=1 td=755n
meas tran dstart find d at=654.9n
let tread = tck-0.2n
meas tran dstb   find d at=$&tread
let ros = (dstb-dstart)*1e3
let dos = (ros/r24-1)*100
let shiftos = -dstart*1e3-s24
let ddos = (dstb*1e3-d24)/s24*100
echo "ramp_mv_code24_offset5mv = $&ros"
echo "offset_ramp_pct = $&dos"
echo "offset_precharge_mv = $&shiftos"
echo "offset_dstrobe_pct_of_vth = $&ddos"
let residue = abs(ddos)
echo "offset_residue_pct = $&residue"

* crossing: ramp goes as 1/C and C is linear in the code
let y16 = 1/r16
let y24 = 1/r24
let y32 = 1/r32
let yth = 1/s24
if yth < y24
  let cross = 16 + 8*(yth-y16)/(y24-y16)
else
  let cross = 24 + 8*(yth-y24)/(y32-y24)
end
echo "vth_mv = $&s24"
echo "code_cross = $&cross"
.endc
.end
