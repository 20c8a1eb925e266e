*------------------------------------------------------------------------------
* strongarm.spice  StrongARM comparator with NOR output latch
*------------------------------------------------------------------------------
.subckt strongarm vdd vss inp inn clk q

* Four long stages hold the evaluation back until the replica has cut its
* array off. The clock reaches the tail 1.9 ns after the strobe edge at tt.
* clock delay
xdl1n d1   clk vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl1p d1   clk vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xdl2n d2   d1  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl2p d2   d1  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xdl3n d3   d2  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl3p d3   d2  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58
xdl4n d4   d3  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
xdl4p d4   d3  vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

* clock buffer
xck1n ckb  d4  vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xck1p ckb  d4  vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xck2n ck   ckb vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p ck   ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and tail
* tail is a switch, not a current source
xtail tail ck  vss vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 60 um2 a side, four 10/1.5 fingers as the core's dummy draws them, short L for
* gm. More pair area did not lower the offset (cmp_offset bench, tt, 1.62 V, 20
* samples: 0.61 mV sigma as one 40/1.5 device, 0.60 mV with 120 um2 at L=1.5, 0.65 mV at L=3,
* 0.82 mV with the same area at L=0.75), so the pair is not its largest share.
xin10  dp   inp tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin11  dp   inp tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin12  dp   inp tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin13  dp   inp tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin20  dn   inn tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin21  dn   inn tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin22  dn   inn tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin23  dn   inn tail vss sky130_fd_pr__nfet_01v8 w=10  l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58

* regenerative pair
* 4 um2 a device keeps the latch share of the offset near 0.3 mV
xln1 outn outp dp   vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln2 outp outn dn   vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp1 outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset
* minimum size, the nodes recover well within the 50 ns strobe low time
xrs1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 dp   ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 dn   ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tail is reset to vdd as well, so the input pair sits with source and drain
* at vdd between strobes. Left floating, the tail recharged from 0 V for tens of
* ns after each decision, and the pair's gate capacitance on the replica node
* grew by about 50 fF (2.5 % of the array) during the next window.
xrs5 tail ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set and reset drive
xsn  set   outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp  set   outn vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xrn  reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp  reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* NOR latch
xa1n hold  reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa2n hold  holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa1p a     reset vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xa2p hold  holdb a   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xb1n holdb set   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2n holdb hold  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p b     set   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xb2p holdb hold  b   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* output
xqn  q holdb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xqp  q holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.ends strongarm
