*------------------------------------------------------------------------------
* replica_sw.spice  Replica precharge, input and chopper switches
*------------------------------------------------------------------------------
.subckt replica_sw vdd vss rep_rst chop inen vthp vinp vinn vthn vcm
+ gin_p gin_n gout_p gout_n outp outn
* ports
* rep_rst chop inen          controls, active high, already buffered
* vthp vinp vinn vthn vcm    ladder taps and common mode
* gin_p gin_n                gm unit inputs
* gout_p gout_n              gm unit outputs
* outp outn                  array nodes, precharged to vthn and vthp

* The precharge starts about 15 ns into the decide cycle (chop high, inen
* low), after the comparator has latched (7 ns at slow for 0.2 mV), so that
* the array has 85 ns to settle.
* decide cycle, delayed
xgdcn1  decb    chop    gdcm    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdcn2  gdcm    en1     vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdcp1  decb    chop    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdcp2  decb    en1     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdly   decb    dly     vss sky130_fd_pr__res_high_po w=0.69 l=100
xcdly   dly     vss     sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xiln    late    dly     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xilp    late    dly     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* internal reset
xgrn1   rstb    rep_rst vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrn2   rstb    late    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrp1   grm     rep_rst vdd     vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgrp2   rstb    late    grm     vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xirn    rst     rstb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xirp    rst     rstb    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input window
xie1n   en1     inen    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xie1p   en1     inen    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie2n   en      en1     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xie2p   en      en1     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xie3n   enb     en      vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xie3p   enb     en      vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The output window trails the input window by two long inverters, so the
* array is cut off only after the gm current has settled. The chop trails by
* one, which centres it in the time the gm offset current reaches the array
* (from the end of reset to the cut-off), so that current cancels.
* output window
xiw1n   enw1    en      vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiw1p   enw1    en      vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiw2n   enw     enw1    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiw2p   enw     enw1    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiw3n   enwb    enw     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiw3p   enwb    enw     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chop, delayed by half as much
xic1n   ch1     chop    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xic1p   ch1     chop    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic2n   chopl   ch1     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xic2p   chopl   ch1     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic3n   choplb  chopl   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xic3p   choplb  chopl   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input steering
xgdn1   indb    en      gdm     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdn2   gdm     choplb  vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp1   indb    en      vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp2   indb    choplb  vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn    ind     indb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xidp    ind     indb    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsn1   insb    en      gsm     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsn2   gsm     chopl   vss     vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsp1   insb    en      vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsp2   insb    chopl   vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisn    ins     insb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisp    ins     insb    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output phases, break before make
xgpdn1  dir     chopl   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpdn2  dir     enwb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpdn3  dir     swfb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpdp1  gpdm1   chopl   vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgpdp2  gpdm2   enwb    gpdm1   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgpdp3  dir     swfb    gpdm2   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xipd1n  dirb    dir     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipd1p  dirb    dir     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipd2n  dirfb   dirb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipd2p  dirfb   dirb    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpsn1  swp     choplb  vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpsn2  swp     enwb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpsn3  swp     dirfb   vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgpsp1  gpsm1   choplb  vdd     vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgpsp2  gpsm2   enwb    gpsm1   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgpsp3  swp     dirfb   gpsm2   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xips1n  swpb    swp     vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xips1p  swpb    swp     vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xips2n  swfb    swpb    vss     vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xips2p  swfb    swpb    vdd     vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low-threshold gates because regular ones barely conduct at mid-rail at slow
* (1.62 V, -40 C), at L = 0.35 um, the shortest low-threshold pfet. With 4/0.5
* and 10/0.5 the array precharged with a 27 ns time constant at slow and 1.55 V,
* and the last bit's remainder moved the code. The pfets are 10 um, not 20: the
* wider ones added 23 fF to the replica node at tt and fast but 12 fF at slow,
* which spread the node match over the corners. The remainder is then 0.56 mV
* at slow (code 24, against a 264 mV threshold).
* array precharge
xtppn   outp    rst     vthn    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtppp   outp    rstb    vthn    vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtpnn   outn    rst     vthp    vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtpnp   outn    rstb    vthp    vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Half-size dummies, clocked in antiphase, take back the channel charge that
* the precharge gates release, which would differ between the two sides.
* precharge charge dummies
xdppn   outp    rstb    outp    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdppp   outp    rst     outp    vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdpnn   outn    rstb    outn    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpnp   outn    rst     outn    vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The gm outputs are precharged apart from the array and neither output phase
* is on during reset, so the gm offset current reaches only the ladder taps,
* not the array through its switches.
* They float between the end of reset and the output window, and the charge
* they collect there reaches the array when the window opens.
* gm output precharge
xtgpn   gout_p  rst     vthn    vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgpp   gout_p  rstb    vthn    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgnn   gout_n  rst     vthp    vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtgnp   gout_n  rstb    vthp    vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Inputs: 2/4 um low Vt, about 1 kohm, so the gm input settles in 0.2 ns.
* gm input at zero
xtzpn   gin_p   enb     vcm     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtzpp   gin_p   en      vcm     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtznn   gin_n   enb     vcm     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtznp   gin_n   en      vcm     vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm input direct
xtdpn   gin_p   ind     vinp    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdpp   gin_p   indb    vinp    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtdnn   gin_n   ind     vinn    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtdnp   gin_n   indb    vinn    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm input swapped
xtspn   gin_p   ins     vinn    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtspp   gin_p   insb    vinn    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsnn   gin_n   ins     vinp    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsnp   gin_n   insb    vinp    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Outputs: small, they carry only the 3 uA gm current and add to the charge
* that the chop moves between the array nodes.
* gm output direct
xtod1n  gout_p  dir     outp    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtod1p  gout_p  dirb    outp    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtod2n  gout_n  dir     outn    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtod2p  gout_n  dirb    outn    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm output swapped
xtos1n  gout_p  swp     outn    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtos1p  gout_p  swpb    outn    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtos2n  gout_n  swp     outp    vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtos2p  gout_n  swpb    outp    vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends replica_sw
