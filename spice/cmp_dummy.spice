*------------------------------------------------------------------------------
* cmp_dummy.spice  Comparator input pair held in reset
*------------------------------------------------------------------------------
* Drains and tail sit at vdd, as in the comparator between strobes, so each core
* node carries the same input-pair capacitance as the replica node.
.subckt cmp_dummy vdd vss inp inn

* the comparator's tail switch, off, in the two fingers that the core draws
xtail0 tail vss vss  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xtail1 tail vss vss  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
* the comparator's tail reset switch, held on
xrs5  tail vss vdd  vdd sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the comparator's input pair, four 10/1.5 fingers a side
xin10 vdd  inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin11 vdd  inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin12 vdd  inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin13 vdd  inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin20 vdd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin21 vdd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin22 vdd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58
xin23 vdd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1.5  ad=2.9  as=2.9  pd=20.58 ps=20.58

.ends cmp_dummy
