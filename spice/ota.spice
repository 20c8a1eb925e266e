*------------------------------------------------------------------------------
* ota.spice  Degenerated cascoded transconductor unit
*------------------------------------------------------------------------------
.subckt ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* tail sources, one a side
* 25 uA each, ten 2.2 um fingers like every vbn mirror, vdsat near 0.1 V for
* headroom at slow; a longer tail adds lead at slow through its drain capacitance
xtailp  tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=22   l=0.75  nf=10 ad=3.19  as=3.828 pd=24.9   ps=29.88
xtailn  tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=22   l=0.75  nf=10 ad=3.19  as=3.828 pd=24.9   ps=29.88

* input pair
* low Vt so the sources stay above the tails at slow, gm/Id near 19 for degeneration gain
xinp    casn   inp   tailp  vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5   nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xinn    casp   inn   tailn  vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5   nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16

* degeneration
* about 10 kohm, sets Gm to 63 uS with 2/gm of the pair. Two long halves in
* parallel match better between units, and their capacitance to the substrate
* gives the phase lead that centres the phase of Gm between slow and fast.
xdega   tailp  tailn vss         sky130_fd_pr__res_high_po   w=1.41 l=85.6
xdegb   tailp  tailn vss         sky130_fd_pr__res_high_po   w=1.41 l=85.6

* cascodes
* short channel keeps casn and casp light, the next source of lag after the input pair
xcasn   outn   vbnc  casn   vss  sky130_fd_pr__nfet_01v8     w=10   l=0.25  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
xcasp   outp   vbnc  casp   vss  sky130_fd_pr__nfet_01v8     w=10   l=0.25  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
* low Vt for the output headroom at slow, L for the output resistance
xtopn   outn   vbpc  loadn  vdd  sky130_fd_pr__pfet_01v8_lvt w=30   l=0.75  nf=2  ad=4.35  as=8.7   pd=30.58  ps=61.16
xtopp   outp   vbpc  loadp  vdd  sky130_fd_pr__pfet_01v8_lvt w=30   l=0.75  nf=2  ad=4.35  as=8.7   pd=30.58  ps=61.16

* load sources
* 20 uA fixed each, standard Vt so the bias can mirror them with a cascoded diode
xloadn  loadn  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.5   nf=4  ad=3.48  as=5.22  pd=25.16  ps=37.74
xloadp  loadp  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.5   nf=4  ad=3.48  as=5.22  pd=25.16  ps=37.74
* 5 uA each under common-mode control, small to keep cmc light
xtrimn  loadn  cmc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xtrimp  loadp  cmc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

.ends ota
