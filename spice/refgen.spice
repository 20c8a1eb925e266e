*------------------------------------------------------------------------------
* refgen.spice  Matched poly ladder for replica input and threshold
*------------------------------------------------------------------------------
* Every unit between vthp and vthn is the same 23-strip resistor (62 ohm), and a
* fraction of a unit is units in parallel, so the taps stay symmetric and
* Vth/Vin is set by counts alone.
*
* The replica gm's output conductance g leaks the array in both chop halves. For
* the ramp from -Vth to cross zero at the end of the window T, at the code where
* C = Gm T / pi (w0 T = 2 pi), the ladder must give
*   Vth/Vin = 2 pi (exp(x) - 1) / x,   x = g T / C = pi / A,   A = Gm / g.
* The ota_gm bench gives A = 357 to 369 over the corners (schematic), so the
* ratio is 6.3100 to 6.3109, 2 pi plus 0.43 %. Eighteen and seven twelfths
* units a side around the 7-unit input give 44.167/7 = 6.3095.
*
* Twenty-three strips a unit hold the ratio to about 0.07 % (sigma) against head
* mismatch while the threshold taps stay near 2.3 kohm for the precharge.
* Each unit carries mult with m so that the kit scales the mismatch of the
* strips it stands for.
.subckt refgen vdd vss vthp vinp vinn vthn

* The ends put Vth near 290 mV at 1.8 V. Vin then stays near 51 mV at fast
* (1.98 V), where the unit's compression at Vin is 0.19 %.
* ends
xtop vdd  vthp vss sky130_fd_pr__res_high_po w=1.41 l=29.6
xbot vthn vss  vss sky130_fd_pr__res_high_po w=1.41 l=29.6

* upper threshold to input, 18 7/12 units
xu0   vthp  u1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu1   u1    u2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu2   u2    u3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu3   u3    u4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu4   u4    u5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu5   u5    u6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu6   u6    u7    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu7   u7    u8    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu8   u8    u9    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu9   u9    u10   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu10  u10   u11   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu11  u11   u12   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu12  u12   u13   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu13  u13   u14   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu14  u14   u15   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu15  u15   u16   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu16  u16   u17   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xu17  u17   uh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuh0  uh    ut    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xuh1  uh    ut    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut0  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut1  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut2  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut3  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut4  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut5  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut6  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut7  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut8  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut9  ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut10 ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xut11 ut    vinp  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

* input, 7 units
xi0   vinp  i1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi1   i1    i2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi2   i2    i3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi3   i3    i4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi4   i4    i5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi5   i5    i6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xi6   i6    vinn  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

* input to lower threshold, 18 7/12 units
xlt0  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt1  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt2  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt3  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt4  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt5  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt6  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt7  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt8  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt9  vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt10 vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlt11 vinn  lt    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlh0  lt    lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xlh1  lt    lh    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl0   lh    l1    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl1   l1    l2    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl2   l2    l3    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl3   l3    l4    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl4   l4    l5    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl5   l5    l6    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl6   l6    l7    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl7   l7    l8    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl8   l8    l9    vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl9   l9    l10   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl10  l10   l11   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl11  l11   l12   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl12  l12   l13   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl13  l13   l14   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl14  l14   l15   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl15  l15   l16   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl16  l16   l17   vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23
xl17  l17   vthn  vss sky130_fd_pr__res_high_po w=1.41 l=5 mult=23 m=23

.ends refgen
