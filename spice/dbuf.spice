*------------------------------------------------------------------------------
* dbuf.spice  Two-inverter buffer for controller outputs
*------------------------------------------------------------------------------
.subckt dbuf vdd vss a y

* input stage
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* Sized for the four core arrays of bit-5 switch gates (about 130 fF), under 1 ns at slow
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dbuf
