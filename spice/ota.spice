*------------------------------------------------------------------------------
* ota.spice  Degenerated cascoded transconductor unit
*------------------------------------------------------------------------------
.subckt ota vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc

* tail sources, one a side
* 25 uA each, ten 2.2 um fingers like every vbn mirror, vdsat near 0.1 V for
* headroom at slow; a longer tail adds lead at slow through its drain capacitance
xtailp0 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp1 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp2 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp3 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp4 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp5 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp6 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp7 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp8 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailp9 tailp  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn0 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn1 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn2 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn3 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn4 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn5 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn6 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn7 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn8 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98
xtailn9 tailn  vbn   vss    vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.75  nf=1  ad=0.638 as=0.638 pd=4.98   ps=4.98

* input pair
* low Vt so the sources stay above the tails at slow, gm/Id near 19 for degeneration gain
xinp0   casn   inp   tailp  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinp1   casn   inp   tailp  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn0   casp   inn   tailn  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xinn1   casp   inn   tailn  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58

* degeneration
* about 10 kohm, sets Gm to 63 uS with 2/gm of the pair. Two long halves in
* parallel match better between units, and their capacitance to the substrate
* gives the phase lead that centres the phase of Gm between slow and fast.
xdega   tailp  tailn vss         sky130_fd_pr__res_high_po   w=1.41 l=85.6
xdegb   tailp  tailn vss         sky130_fd_pr__res_high_po   w=1.41 l=85.6

* cascodes
* short channel keeps casn and casp light, the next source of lag after the input pair
xcasn0  outn   vbnc  casn   vss  sky130_fd_pr__nfet_01v8     w=5    l=0.25  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xcasn1  outn   vbnc  casn   vss  sky130_fd_pr__nfet_01v8     w=5    l=0.25  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xcasp0  outp   vbnc  casp   vss  sky130_fd_pr__nfet_01v8     w=5    l=0.25  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
xcasp1  outp   vbnc  casp   vss  sky130_fd_pr__nfet_01v8     w=5    l=0.25  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* low Vt for the output headroom at slow, L for the output resistance
xtopn0  outn   vbpc  loadn  vdd  sky130_fd_pr__pfet_01v8_lvt w=15   l=0.75  nf=1  ad=4.35  as=4.35  pd=30.58  ps=30.58
xtopn1  outn   vbpc  loadn  vdd  sky130_fd_pr__pfet_01v8_lvt w=15   l=0.75  nf=1  ad=4.35  as=4.35  pd=30.58  ps=30.58
xtopp0  outp   vbpc  loadp  vdd  sky130_fd_pr__pfet_01v8_lvt w=15   l=0.75  nf=1  ad=4.35  as=4.35  pd=30.58  ps=30.58
xtopp1  outp   vbpc  loadp  vdd  sky130_fd_pr__pfet_01v8_lvt w=15   l=0.75  nf=1  ad=4.35  as=4.35  pd=30.58  ps=30.58

* load sources
* 20 uA fixed each, standard Vt so the bias can mirror them with a cascoded diode
xloadn0 loadn  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadn1 loadn  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadn2 loadn  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadn3 loadn  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadp0 loadp  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadp1 loadp  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadp2 loadp  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xloadp3 loadp  vbp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
* 5 uA each under common-mode control, small to keep cmc light
xtrimn  loadn  cmc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58
xtrimp  loadp  cmc   vdd    vdd  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58

.ends ota
