*------------------------------------------------------------------------------
* bias.spice  Bias bus and common-mode reference
*------------------------------------------------------------------------------
.subckt bias vdd vss iref vcm vbn vbnc vbp vbpc

* reference diode
* 10 uA at the density of the transconductor tail and input pair; the input
* replica holds the tail drain where the transconductor tails sit
xreftail0 refsrc  iref   vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreftail1 refsrc  iref   vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreftail2 refsrc  iref   vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreftail3 refsrc  iref   vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xrefin    iref    vcm    refsrc  vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
* While vcm is still low the replica cannot pass the reference current, and the
* pin would charge far above the supply. This long diode takes the current
* then, and passes about 1 nA once vcm is up.
xrefclmp  iref    iref   refsrc  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Only gates hang on vbn, so this short link carries no current. It lets the
* reference pin and the bias line keep their own names.
xlink     iref    vbn    vss  sky130_fd_pr__res_high_po w=1.41 l=1

* load gate
* Four transconductor halves at 10 uA each, 40 uA in all, with the load
* diode-connected through the cascode, so the fixed loads carry 80 % of the
* tail current at every corner. Every finger keeps the density of the units'
* tails, pair, cascodes and loads. vbp is shared by every fixed load, so a
* draw in this replica moves all of them at once and the CMFBs take it up
* with little range (failure note F38): four times the area of one half
* halves that draw's sigma, for 30 uA more.
* sixteen tail fingers at 2.5 uA, as in the reference diode and every tail
xreptail0  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail1  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail2  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail3  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail4  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail5  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail6  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail7  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail8  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail9  repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail10 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail11 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail12 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail13 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail14 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xreptail15 repsrc  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
* input replica, cascode and top: four fingers of each at 10 uA, the densities of a unit half
xrepin0   repcas  vcm    repsrc  vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
xrepin1   repcas  vcm    repsrc  vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
xrepin2   repcas  vcm    repsrc  vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
xrepin3   repcas  vcm    repsrc  vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
xrepcas0  vbp     vbnc   repcas  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.25  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrepcas1  vbp     vbnc   repcas  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.25  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrepcas2  vbp     vbnc   repcas  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.25  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrepcas3  vbp     vbnc   repcas  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.25  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xreptop0  vbp     vbpc   repload vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.75  nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58
xreptop1  vbp     vbpc   repload vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.75  nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58
xreptop2  vbp     vbpc   repload vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.75  nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58
xreptop3  vbp     vbpc   repload vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=0.75  nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58
* eight load fingers at 5 uA, the density of the units' 20 uA loads
xrepload0 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload1 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload2 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload3 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload4 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload5 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload6 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xrepload7 repload vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* p cascode gate
* 10 uA, 12 times the cascode density, leaves about 0.3 V across the loads
xpcsink0  vbpc    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xpcsink1  vbpc    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xpcsink2  vbpc    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xpcsink3  vbpc    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xpcdiode  vbpc    vbpc   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.75  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* n cascode gate
* The narrow diode sits on an input replica whose gate is at vcm, so the
* input pair keeps about 0.2 V of drain-source voltage as vcm and Vt move.
* 20 uA shared by the replica and the diode
xncsink0  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink1  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink2  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink3  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink4  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink5  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink6  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncsink7  ncsrc   vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xncin     vdd     vcm    ncsrc   vss  sky130_fd_pr__nfet_01v8_lvt w=6.4  l=0.5   nf=1  ad=1.856  as=1.856  pd=13.38  ps=13.38
* 10 uA at about 25 times the cascode density
xncdiode  vbnc    vbnc   ncsrc   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.65  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* Fed from the vbpc diode and not from vbp, because vbp needs vbnc and the
* loop would hold both lines off after power-up. It runs at the edge of
* saturation, which is harmless since its current only sets the diode voltage.
xncload   vbnc    vbpc   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.75  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* common-mode divider
* 200 kohm a side; the split capacitors hold vcm at vdd/2 while the supply ramps
xdivt1    vdd     divt1  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivt2    divt1   divt2  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivt3    divt2   divt3  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivt4    divt3   vcm    vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivb1    vcm     divb1  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivb2    divb1   divb2  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivb3    divb2   divb3  vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdivb4    divb3   vss    vss  sky130_fd_pr__res_high_po w=0.69 l=105
xdect     vdd     vcm    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdecb     vcm     vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends bias
