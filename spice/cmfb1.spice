*------------------------------------------------------------------------------
* cmfb1.spice  Common-mode feedback with doubled gain for one unit
*------------------------------------------------------------------------------
* vbnc is not used here; the ports keep the common bias bus order.
.subckt cmfb1 vdd vss outp outn vcm cmc vbn vbnc vbp vbpc

* tails
* 5 uA each, two fingers of the transconductor tail so the ratio holds at every corner
xtailsp0 sensep  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailsp1 sensep  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrp0 refp    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrp1 refp    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailsn0 sensen  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailsn1 sensen  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrn0 refn    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrn1 refn    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98

* sense pairs
* weak inversion for headroom at slow, L for a low drain-voltage offset
xsensep  sense   outp   sensep  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xrefp    cmc     vcm    refp    vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xsensen  sense   outn   sensen  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
xrefn    cmc     vcm    refn    vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58

* degeneration
* about 35 kohm, keeps each pair linear over 250 mV of output swing
xdegp    sensep  refp   vss  sky130_fd_pr__res_high_po w=0.69 l=75
xdegn    sensen  refn   vss  sky130_fd_pr__res_high_po w=0.69 l=75

* output diode
* A fixed source carries half of the 10 uA that the reference devices sink, so
* the diode runs at the trim density with twice the loop gain of a plain diode.
* one finger each of the trim and top devices; the cascodes copy the load drain voltage
xbleed   bleed   vbp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xbleedc  cmc     vbpc   bleed   vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.75  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xdiode   diode   cmc    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xdiodec  cmc     vbpc   diode   vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.75  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* sense load
* A low-Vt diode holds the sense drains a few hundred mV above cmc instead of at
* vdd, so drain-induced barrier lowering in the pairs leaves only a few mV of
* common-mode offset, and the sense devices stay saturated at 250 mV of swing.
xsload0  sense   sense  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xsload1  sense   sense  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

.ends cmfb1
