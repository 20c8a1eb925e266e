*------------------------------------------------------------------------------
* cmfb.spice  Differential-difference common-mode feedback
*------------------------------------------------------------------------------
* vbnc and vbp are not used here; the ports keep the common bias bus order.
.subckt cmfb vdd vss outp outn vcm cmc vbn vbnc vbp vbpc

* tails
* 2.5 uA each, one finger of the transconductor tail so the ratio holds at every corner
xtailsp  sensep  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrp  refp    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailsn  sensen  vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98
xtailrn  refn    vbn    vss     vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638  as=0.638  pd=4.98   ps=4.98

* sense pairs
* weak inversion for headroom at slow, L for a low drain-voltage offset
xsensep  sense   outp   sensep  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefp    cmc     vcm    refp    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xsensen  sense   outn   sensen  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefn    cmc     vcm    refn    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* degeneration
* about 70 kohm, keeps each pair linear over 250 mV of output swing
xdegp    sensep  refp   vss  sky130_fd_pr__res_high_po w=0.69 l=150
xdegn    sensen  refn   vss  sky130_fd_pr__res_high_po w=0.69 l=150

* output diode
* one finger of the trim source at 5 uA; the cascode gives it the drain voltage of the trims
xdiode   diode   cmc    vdd     vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58
xdiodec  cmc     vbpc   diode   vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.75  nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

* sense load
* A low-Vt diode holds the sense drains a few hundred mV above cmc instead of at
* vdd, so drain-induced barrier lowering in the pairs leaves only a few mV of
* common-mode offset, and the sense devices stay saturated at 250 mV of swing.
xsload   sense   sense  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5   nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58

.ends cmfb
