*------------------------------------------------------------------------------
* refgen.spice  Matched poly ladder for replica input and threshold
*------------------------------------------------------------------------------
* Every unit between vthp and vthn is the same 23-strip resistor (62 ohm),
* so v(vinp)-v(vinn) is exactly 7/43.5 of v(vthp)-v(vthn). The quarter units
* beside the input are four units in parallel, which keeps the taps symmetric.
* The plan's 44/7 (2 pi for a two-period window) is lowered by 1.1 %: with 44/7
* the SAR settled 1.1 to 1.5 % high at tt and fast and 3 % high at slow, because
* the replica ramp falls short of 2 Gm Vin T / C (window edges, precharge).
* Twenty-three strips a unit hold the ratio to about 0.07 % (sigma) against head
* mismatch while the threshold taps stay near 2.3 kohm for the precharge.
* Each unit carries mult with m so that the kit scales the mismatch of the
* strips it stands for.
.subckt refgen vdd vss vthp vinp vinn vthn

* ends
xtop vdd  vthp vss sky130_fd_pr__res_high_po w=1.41 l=28.45
xbot vthn vss  vss sky130_fd_pr__res_high_po w=1.41 l=28.45

* upper threshold to input
xu0  vthp  u1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu1  u1    u2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu2  u2    u3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu3  u3    u4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu4  u4    u5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu5  u5    u6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu6  u6    u7    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu7  u7    u8    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu8  u8    u9    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu9  u9    u10   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu10 u10   u11   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu11 u11   u12   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu12 u12   u13   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu13 u13   u14   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu14 u14   u15   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu15 u15   u16   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu16 u16   u17   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu17 u17   uh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuq0  uh    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuq1  uh    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuq2  uh    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuq3  uh    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

* input
xi0  vinp  i1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi1  i1    i2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi2  i2    i3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi3  i3    i4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi4  i4    i5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi5  i5    i6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi6  i6    vinn  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

* input to lower threshold
xlq0  vinn  lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlq1  vinn  lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlq2  vinn  lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlq3  vinn  lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl0  lh    l1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl1  l1    l2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl2  l2    l3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl3  l3    l4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl4  l4    l5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl5  l5    l6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl6  l6    l7    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl7  l7    l8    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl8  l8    l9    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl9  l9    l10   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl10 l10   l11   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl11 l11   l12   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl12 l12   l13   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl13 l13   l14   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl14 l14   l15   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl15 l15   l16   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl16 l16   l17   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl17 l17   vthn  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

.ends refgen
