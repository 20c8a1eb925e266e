*------------------------------------------------------------------------------
* notch.spice  Self-tuning notch filter IP, analog top level
*------------------------------------------------------------------------------
.subckt notch vdd vss inp inn outp outn iref vcm core0 core1 core2 core3 core4 core5
+ rep0 rep1 rep2 rep3 rep4 rep5 rep_rst chop inen strobe cmp
xbias vdd vss iref vcm vbn vbnc vbp vbpc bias

* core code drivers
xdb0 vdd vss core0 b0 dbuf
xdb1 vdd vss core1 b1 dbuf
xdb2 vdd vss core2 b2 dbuf
xdb3 vdd vss core3 b3 dbuf
xdb4 vdd vss core4 b4 dbuf
xdb5 vdd vss core5 b5 dbuf

* replica code drivers
xdr0 vdd vss rep0 rb0 dbuf
xdr1 vdd vss rep1 rb1 dbuf
xdr2 vdd vss rep2 rb2 dbuf
xdr3 vdd vss rep3 rb3 dbuf
xdr4 vdd vss rep4 rb4 dbuf
xdr5 vdd vss rep5 rb5 dbuf

* filter
xfilter vdd vss inp inn outp outn b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm biquad

* calibration path
xref vdd vss vthp vinp vinn vthn refgen
xrep vdd vss rb0 rb1 rb2 rb3 rb4 rb5 rep_rst chop inen vthp vinp vinn vthn
+ repp repn vcm vbn vbnc vbp vbpc replica
xdstrobe vdd vss strobe strobe_b dbuf
xcmp vdd vss repp repn strobe_b cmp strongarm

* estimated wire loads
cwb0 b0 vss 10f
cwb1 b1 vss 10f
cwb2 b2 vss 10f
cwb3 b3 vss 10f
cwb4 b4 vss 10f
cwb5 b5 vss 10f
cwr0 rb0 vss 10f
cwr1 rb1 vss 10f
cwr2 rb2 vss 10f
cwr3 rb3 vss 10f
cwr4 rb4 vss 10f
cwr5 rb5 vss 10f
cwrp repp vss {replica_wire}
cwrn repn vss {replica_wire}
.ends notch
