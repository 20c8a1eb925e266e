*------------------------------------------------------------------------------
* notch.spice  Self-tuning notch filter IP, analog top level
*------------------------------------------------------------------------------
.subckt notch vdd vss inp inn outp outn iref vcm c0 c1 c2 c3 c4 c5
+ rep_rst chop inen strobe cmp
xbias vdd vss iref vcm vbn vbnc vbp vbpc bias

* code drivers, shared by the filter and the replica arrays
xdb0 vdd vss c0 b0 dbuf
xdb1 vdd vss c1 b1 dbuf
xdb2 vdd vss c2 b2 dbuf
xdb3 vdd vss c3 b3 dbuf
xdb4 vdd vss c4 b4 dbuf
xdb5 vdd vss c5 b5 dbuf

* filter
xfilter vdd vss inp inn outp outn b0 b1 b2 b3 b4 b5 vbn vbnc vbp vbpc vcm biquad

* calibration path
xref vdd vss vthp vinp vinn vthn refgen
xrep vdd vss b0 b1 b2 b3 b4 b5 rep_rst chop inen vthp vinp vinn vthn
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
cwrp repp vss 20f
cwrn repn vss 20f
.ends notch
