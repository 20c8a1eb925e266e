*------------------------------------------------------------------------------
* nodeset.spice  Starting levels for the DC operating point
*------------------------------------------------------------------------------
* Written by benches/nodeset.py from the dcop bench at slow, on a 50 mV grid.
.nodeset v(iref)                               =  0.75
.nodeset v(outn)                               =  0.80
.nodeset v(outp)                               =  0.80
.nodeset v(vcm)                                =  0.80
.nodeset v(xdut.repn)                          =  0.95
.nodeset v(xdut.repp)                          =  0.70
.nodeset v(xdut.strobe_b)                      =  0.00
.nodeset v(xdut.vbn)                           =  0.75
.nodeset v(xdut.vbnc)                          =  1.20
.nodeset v(xdut.vbp)                           =  0.45
.nodeset v(xdut.vbpc)                          =  0.50
.nodeset v(xdut.vinn)                          =  0.80
.nodeset v(xdut.vinp)                          =  0.85
.nodeset v(xdut.vthn)                          =  0.70
.nodeset v(xdut.vthp)                          =  0.95
.nodeset v(xdut.xbias.divb1)                   =  0.60
.nodeset v(xdut.xbias.divb2)                   =  0.40
.nodeset v(xdut.xbias.divb3)                   =  0.20
.nodeset v(xdut.xbias.divt1)                   =  1.40
.nodeset v(xdut.xbias.divt2)                   =  1.20
.nodeset v(xdut.xbias.divt3)                   =  1.00
.nodeset v(xdut.xbias.ncsrc)                   =  0.15
.nodeset v(xdut.xbias.refsrc)                  =  0.15
.nodeset v(xdut.xbias.repcas)                  =  0.35
.nodeset v(xdut.xbias.repload)                 =  1.35
.nodeset v(xdut.xbias.repsrc)                  =  0.15
.nodeset v(xdut.xbias.xdivb1.rb)               =  0.80
.nodeset v(xdut.xbias.xdivb2.rb)               =  0.60
.nodeset v(xdut.xbias.xdivb3.rb)               =  0.40
.nodeset v(xdut.xbias.xdivb4.rb)               =  0.20
.nodeset v(xdut.xbias.xdivt1.rb)               =  1.60
.nodeset v(xdut.xbias.xdivt2.rb)               =  1.40
.nodeset v(xdut.xbias.xdivt3.rb)               =  1.20
.nodeset v(xdut.xbias.xdivt4.rb)               =  1.00
.nodeset v(xdut.xbias.xlink.rb)                =  0.75
.nodeset v(xdut.xfilter.n1n)                   =  0.80
.nodeset v(xdut.xfilter.n1p)                   =  0.80
.nodeset v(xdut.xfilter.n2n)                   =  0.80
.nodeset v(xdut.xfilter.n2p)                   =  0.80
.nodeset v(xdut.xfilter.xg13.cmc)              =  0.45
.nodeset v(xdut.xfilter.xg13.xcmfb.bleed)      =  1.35
.nodeset v(xdut.xfilter.xg13.xcmfb.diode)      =  1.35
.nodeset v(xdut.xfilter.xg13.xcmfb.refn)       =  0.20
.nodeset v(xdut.xfilter.xg13.xcmfb.refp)       =  0.20
.nodeset v(xdut.xfilter.xg13.xcmfb.sense)      =  0.90
.nodeset v(xdut.xfilter.xg13.xcmfb.sensen)     =  0.20
.nodeset v(xdut.xfilter.xg13.xcmfb.sensep)     =  0.20
.nodeset v(xdut.xfilter.xg13.xcmfb.xdegn.rb)   =  0.20
.nodeset v(xdut.xfilter.xg13.xcmfb.xdegp.rb)   =  0.20
.nodeset v(xdut.xfilter.xg13.xunit1.casn)      =  0.35
.nodeset v(xdut.xfilter.xg13.xunit1.casp)      =  0.35
.nodeset v(xdut.xfilter.xg13.xunit1.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg13.xunit1.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg13.xunit1.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg13.xunit1.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg13.xunit1.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg13.xunit1.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.cmc)              =  0.45
.nodeset v(xdut.xfilter.xg31.xcmfb.diode)      =  1.35
.nodeset v(xdut.xfilter.xg31.xcmfb.refn)       =  0.20
.nodeset v(xdut.xfilter.xg31.xcmfb.refp)       =  0.20
.nodeset v(xdut.xfilter.xg31.xcmfb.sense)      =  0.90
.nodeset v(xdut.xfilter.xg31.xcmfb.sensen)     =  0.20
.nodeset v(xdut.xfilter.xg31.xcmfb.sensep)     =  0.20
.nodeset v(xdut.xfilter.xg31.xcmfb.xdegn.rb)   =  0.20
.nodeset v(xdut.xfilter.xg31.xcmfb.xdegp.rb)   =  0.20
.nodeset v(xdut.xfilter.xg31.xunit1.casn)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit1.casp)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit1.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit1.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit1.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit1.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit1.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit1.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit2.casn)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit2.casp)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit2.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit2.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit2.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit2.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit2.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit2.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit3.casn)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit3.casp)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit3.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit3.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit3.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit3.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit3.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit3.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit4.casn)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit4.casp)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit4.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit4.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit4.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit4.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit4.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit4.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit5.casn)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit5.casp)      =  0.35
.nodeset v(xdut.xfilter.xg31.xunit5.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit5.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg31.xunit5.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit5.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg31.xunit5.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg31.xunit5.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.cmc)              =  0.45
.nodeset v(xdut.xfilter.xg33.xcmfb.diode)      =  1.35
.nodeset v(xdut.xfilter.xg33.xcmfb.refn)       =  0.20
.nodeset v(xdut.xfilter.xg33.xcmfb.refp)       =  0.20
.nodeset v(xdut.xfilter.xg33.xcmfb.sense)      =  0.90
.nodeset v(xdut.xfilter.xg33.xcmfb.sensen)     =  0.20
.nodeset v(xdut.xfilter.xg33.xcmfb.sensep)     =  0.20
.nodeset v(xdut.xfilter.xg33.xcmfb.xdegn.rb)   =  0.20
.nodeset v(xdut.xfilter.xg33.xcmfb.xdegp.rb)   =  0.20
.nodeset v(xdut.xfilter.xg33.xunit1.casn)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit1.casp)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit1.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit1.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit1.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit1.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit1.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.xunit1.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.xunit2.casn)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit2.casp)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit2.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit2.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit2.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit2.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit2.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.xunit2.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.xunit3.casn)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit3.casp)      =  0.35
.nodeset v(xdut.xfilter.xg33.xunit3.loadn)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit3.loadp)     =  1.35
.nodeset v(xdut.xfilter.xg33.xunit3.tailn)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit3.tailp)     =  0.15
.nodeset v(xdut.xfilter.xg33.xunit3.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xg33.xunit3.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.cmc)              =  0.45
.nodeset v(xdut.xfilter.xgin.xcmfb.diode)      =  1.35
.nodeset v(xdut.xfilter.xgin.xcmfb.refn)       =  0.20
.nodeset v(xdut.xfilter.xgin.xcmfb.refp)       =  0.20
.nodeset v(xdut.xfilter.xgin.xcmfb.sense)      =  0.90
.nodeset v(xdut.xfilter.xgin.xcmfb.sensen)     =  0.20
.nodeset v(xdut.xfilter.xgin.xcmfb.sensep)     =  0.20
.nodeset v(xdut.xfilter.xgin.xcmfb.xdegn.rb)   =  0.20
.nodeset v(xdut.xfilter.xgin.xcmfb.xdegp.rb)   =  0.20
.nodeset v(xdut.xfilter.xgin.xunit1.casn)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit1.casp)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit1.loadn)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit1.loadp)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit1.tailn)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit1.tailp)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit1.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.xunit1.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.xunit2.casn)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit2.casp)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit2.loadn)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit2.loadp)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit2.tailn)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit2.tailp)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit2.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.xunit2.xdegb.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.xunit3.casn)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit3.casp)      =  0.35
.nodeset v(xdut.xfilter.xgin.xunit3.loadn)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit3.loadp)     =  1.35
.nodeset v(xdut.xfilter.xgin.xunit3.tailn)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit3.tailp)     =  0.15
.nodeset v(xdut.xfilter.xgin.xunit3.xdega.rb)  =  0.15
.nodeset v(xdut.xfilter.xgin.xunit3.xdegb.rb)  =  0.15
.nodeset v(xdut.xref.i1)                       =  0.80
.nodeset v(xdut.xref.i2)                       =  0.80
.nodeset v(xdut.xref.i3)                       =  0.80
.nodeset v(xdut.xref.i4)                       =  0.80
.nodeset v(xdut.xref.i5)                       =  0.80
.nodeset v(xdut.xref.i6)                       =  0.80
.nodeset v(xdut.xref.l1)                       =  0.80
.nodeset v(xdut.xref.l2)                       =  0.75
.nodeset v(xdut.xref.l3)                       =  0.75
.nodeset v(xdut.xref.l4)                       =  0.75
.nodeset v(xdut.xref.l5)                       =  0.75
.nodeset v(xdut.xref.l6)                       =  0.75
.nodeset v(xdut.xref.l7)                       =  0.75
.nodeset v(xdut.xref.l8)                       =  0.75
.nodeset v(xdut.xref.l9)                       =  0.75
.nodeset v(xdut.xref.l10)                      =  0.75
.nodeset v(xdut.xref.l11)                      =  0.70
.nodeset v(xdut.xref.l12)                      =  0.70
.nodeset v(xdut.xref.l13)                      =  0.70
.nodeset v(xdut.xref.l14)                      =  0.70
.nodeset v(xdut.xref.l15)                      =  0.70
.nodeset v(xdut.xref.l16)                      =  0.70
.nodeset v(xdut.xref.l17)                      =  0.70
.nodeset v(xdut.xref.lh)                       =  0.80
.nodeset v(xdut.xref.lt)                       =  0.80
.nodeset v(xdut.xref.u1)                       =  0.95
.nodeset v(xdut.xref.u2)                       =  0.95
.nodeset v(xdut.xref.u3)                       =  0.90
.nodeset v(xdut.xref.u4)                       =  0.90
.nodeset v(xdut.xref.u5)                       =  0.90
.nodeset v(xdut.xref.u6)                       =  0.90
.nodeset v(xdut.xref.u7)                       =  0.90
.nodeset v(xdut.xref.u8)                       =  0.90
.nodeset v(xdut.xref.u9)                       =  0.90
.nodeset v(xdut.xref.u10)                      =  0.90
.nodeset v(xdut.xref.u11)                      =  0.90
.nodeset v(xdut.xref.u12)                      =  0.85
.nodeset v(xdut.xref.u13)                      =  0.85
.nodeset v(xdut.xref.u14)                      =  0.85
.nodeset v(xdut.xref.u15)                      =  0.85
.nodeset v(xdut.xref.u16)                      =  0.85
.nodeset v(xdut.xref.u17)                      =  0.85
.nodeset v(xdut.xref.uh)                       =  0.85
.nodeset v(xdut.xref.ut)                       =  0.85
.nodeset v(xdut.xref.xbot.rb)                  =  0.65
.nodeset v(xdut.xref.xi0.rb)                   =  0.85
.nodeset v(xdut.xref.xi1.rb)                   =  0.80
.nodeset v(xdut.xref.xi2.rb)                   =  0.80
.nodeset v(xdut.xref.xi3.rb)                   =  0.80
.nodeset v(xdut.xref.xi4.rb)                   =  0.80
.nodeset v(xdut.xref.xi5.rb)                   =  0.80
.nodeset v(xdut.xref.xi6.rb)                   =  0.80
.nodeset v(xdut.xref.xl0.rb)                   =  0.80
.nodeset v(xdut.xref.xl1.rb)                   =  0.80
.nodeset v(xdut.xref.xl2.rb)                   =  0.75
.nodeset v(xdut.xref.xl3.rb)                   =  0.75
.nodeset v(xdut.xref.xl4.rb)                   =  0.75
.nodeset v(xdut.xref.xl5.rb)                   =  0.75
.nodeset v(xdut.xref.xl6.rb)                   =  0.75
.nodeset v(xdut.xref.xl7.rb)                   =  0.75
.nodeset v(xdut.xref.xl8.rb)                   =  0.75
.nodeset v(xdut.xref.xl9.rb)                   =  0.75
.nodeset v(xdut.xref.xl10.rb)                  =  0.70
.nodeset v(xdut.xref.xl11.rb)                  =  0.70
.nodeset v(xdut.xref.xl12.rb)                  =  0.70
.nodeset v(xdut.xref.xl13.rb)                  =  0.70
.nodeset v(xdut.xref.xl14.rb)                  =  0.70
.nodeset v(xdut.xref.xl15.rb)                  =  0.70
.nodeset v(xdut.xref.xl16.rb)                  =  0.70
.nodeset v(xdut.xref.xl17.rb)                  =  0.70
.nodeset v(xdut.xref.xlh0.rb)                  =  0.80
.nodeset v(xdut.xref.xlh1.rb)                  =  0.80
.nodeset v(xdut.xref.xlt0.rb)                  =  0.80
.nodeset v(xdut.xref.xlt1.rb)                  =  0.80
.nodeset v(xdut.xref.xlt2.rb)                  =  0.80
.nodeset v(xdut.xref.xlt3.rb)                  =  0.80
.nodeset v(xdut.xref.xlt4.rb)                  =  0.80
.nodeset v(xdut.xref.xlt5.rb)                  =  0.80
.nodeset v(xdut.xref.xlt6.rb)                  =  0.80
.nodeset v(xdut.xref.xlt7.rb)                  =  0.80
.nodeset v(xdut.xref.xlt8.rb)                  =  0.80
.nodeset v(xdut.xref.xlt9.rb)                  =  0.80
.nodeset v(xdut.xref.xlt10.rb)                 =  0.80
.nodeset v(xdut.xref.xlt11.rb)                 =  0.80
.nodeset v(xdut.xref.xtop.rb)                  =  1.60
.nodeset v(xdut.xref.xu0.rb)                   =  0.95
.nodeset v(xdut.xref.xu1.rb)                   =  0.95
.nodeset v(xdut.xref.xu2.rb)                   =  0.95
.nodeset v(xdut.xref.xu3.rb)                   =  0.90
.nodeset v(xdut.xref.xu4.rb)                   =  0.90
.nodeset v(xdut.xref.xu5.rb)                   =  0.90
.nodeset v(xdut.xref.xu6.rb)                   =  0.90
.nodeset v(xdut.xref.xu7.rb)                   =  0.90
.nodeset v(xdut.xref.xu8.rb)                   =  0.90
.nodeset v(xdut.xref.xu9.rb)                   =  0.90
.nodeset v(xdut.xref.xu10.rb)                  =  0.90
.nodeset v(xdut.xref.xu11.rb)                  =  0.85
.nodeset v(xdut.xref.xu12.rb)                  =  0.85
.nodeset v(xdut.xref.xu13.rb)                  =  0.85
.nodeset v(xdut.xref.xu14.rb)                  =  0.85
.nodeset v(xdut.xref.xu15.rb)                  =  0.85
.nodeset v(xdut.xref.xu16.rb)                  =  0.85
.nodeset v(xdut.xref.xu17.rb)                  =  0.85
.nodeset v(xdut.xref.xuh0.rb)                  =  0.85
.nodeset v(xdut.xref.xuh1.rb)                  =  0.85
.nodeset v(xdut.xref.xut0.rb)                  =  0.85
.nodeset v(xdut.xref.xut1.rb)                  =  0.85
.nodeset v(xdut.xref.xut2.rb)                  =  0.85
.nodeset v(xdut.xref.xut3.rb)                  =  0.85
.nodeset v(xdut.xref.xut4.rb)                  =  0.85
.nodeset v(xdut.xref.xut5.rb)                  =  0.85
.nodeset v(xdut.xref.xut6.rb)                  =  0.85
.nodeset v(xdut.xref.xut7.rb)                  =  0.85
.nodeset v(xdut.xref.xut8.rb)                  =  0.85
.nodeset v(xdut.xref.xut9.rb)                  =  0.85
.nodeset v(xdut.xref.xut10.rb)                 =  0.85
.nodeset v(xdut.xref.xut11.rb)                 =  0.85
.nodeset v(xdut.xrep.dummy_out)                =  0.85
.nodeset v(xdut.xrep.gin_n)                    =  0.80
.nodeset v(xdut.xrep.gin_p)                    =  0.80
.nodeset v(xdut.xrep.gout_n)                   =  0.95
.nodeset v(xdut.xrep.gout_p)                   =  0.70
.nodeset v(xdut.xrep.xgm.cmc)                  =  0.45
.nodeset v(xdut.xrep.xgm.xcmfb.bleed)          =  1.35
.nodeset v(xdut.xrep.xgm.xcmfb.diode)          =  1.35
.nodeset v(xdut.xrep.xgm.xcmfb.refn)           =  0.20
.nodeset v(xdut.xrep.xgm.xcmfb.refp)           =  0.20
.nodeset v(xdut.xrep.xgm.xcmfb.sense)          =  0.90
.nodeset v(xdut.xrep.xgm.xcmfb.sensen)         =  0.30
.nodeset v(xdut.xrep.xgm.xcmfb.sensep)         =  0.10
.nodeset v(xdut.xrep.xgm.xcmfb.xdegn.rb)       =  0.30
.nodeset v(xdut.xrep.xgm.xcmfb.xdegp.rb)       =  0.10
.nodeset v(xdut.xrep.xgm.xunit1.casn)          =  0.35
.nodeset v(xdut.xrep.xgm.xunit1.casp)          =  0.35
.nodeset v(xdut.xrep.xgm.xunit1.loadn)         =  1.35
.nodeset v(xdut.xrep.xgm.xunit1.loadp)         =  1.35
.nodeset v(xdut.xrep.xgm.xunit1.tailn)         =  0.15
.nodeset v(xdut.xrep.xgm.xunit1.tailp)         =  0.15
.nodeset v(xdut.xrep.xgm.xunit1.xdega.rb)      =  0.15
.nodeset v(xdut.xrep.xgm.xunit1.xdegb.rb)      =  0.15
