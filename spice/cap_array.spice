*------------------------------------------------------------------------------
* cap_array.spice  Six-bit switched MIM array, one side
*------------------------------------------------------------------------------
* nfix is the fixed capacitance in units. It is drawn as eight equal plates so
* that the core can carry half a unit more than the replica and each node can be
* trimmed. Keep nfix at 8 or above.
.subckt cap_array top vss b0 b1 b2 b3 b4 b5 nfix=41.5

* geometry
* 27.7 fF unit (13.9 um2 of MIM with the kit's edge allowance)
.param unit  = 3.57
.param plate = {(unit+0.15)*sqrt(nfix/8)-0.15}

* fixed part
xf0 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf1 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf2 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf3 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf4 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf5 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf6 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}
xf7 top vss sky130_fd_pr__cap_mim_m3_1 w={plate} l={plate}

* Switch widths scale with the bit so that every unit sees about 1.5 kohm
* (45 ps with its unit), and the off junction adds under 2 % of a unit.
* bit 0
xu0_0  top bot0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs0    bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1
xu1_0  top bot1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu1_1  top bot1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs1    bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xu2_0  top bot2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu2_1  top bot2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu2_2  top bot2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu2_3  top bot2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs2    bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
xu3_0  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_1  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_2  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_3  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_4  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_5  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_6  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3_7  top bot3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs3    bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4
xu4_0  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_1  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_2  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_3  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_4  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_5  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_6  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_7  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_8  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_9  top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_10 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_11 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_12 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_13 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_14 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4_15 top bot4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs4    bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 5
xu5_0  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_1  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_2  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_3  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_4  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_5  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_6  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_7  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_8  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_9  top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_10 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_11 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_12 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_13 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_14 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_15 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_16 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_17 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_18 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_19 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_20 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_21 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_22 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_23 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_24 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_25 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_26 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_27 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_28 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_29 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_30 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5_31 top bot5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xs5    bot5 b5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends cap_array
