*------------------------------------------------------------------------------
* cmp_dummy.spice  Comparator input pair held in reset
*------------------------------------------------------------------------------
* Drains and tail sit at vdd, as in the comparator between strobes, so each core
* node carries the same input-pair capacitance as the replica node.
.subckt cmp_dummy vdd vss inp inn

xtail tail vss vss  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the comparator's tail reset switch, held on
xrs5  tail vss vdd  vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1  vdd  inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
xin2  vdd  inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=1.5  ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends cmp_dummy
