*------------------------------------------------------------------------------
* replica.spice  Replica integrator for the array calibration
*------------------------------------------------------------------------------
* nfix sets the fixed part of both replica arrays, and wire the wiring of each
* replica node. Both are trimmed with the nodecap bench, which reads the replica
* node integrating (window open, gm connected), so that it matches the geometric
* mean of core nodes 1 and 2 (the notch rests on sqrt(C1 C2)), less the half unit
* that the core carries. The core is simulated extracted and carries about 320 fF
* of wiring a node, which does not follow the cap corner while MIM does, so one
* MIM trim can't match both slow and fast. The replica is not drawn yet, so its
* wiring is an estimate that stands for the copy of the core's node wiring, and
* the pair that gives the least worst case over tt, slow and fast is taken
* (-4.3, +4.4 and +4.2 fF with the extracted core).
* Both are global parameters, so bench copies of this level take the same trim.
.param replica_nfix = 31.66
.param replica_wire = 295.5f
.subckt replica vdd vss b0 b1 b2 b3 b4 b5 rep_rst chop inen vthp vinp vinn vthn
+ outp outn vcm vbn vbnc vbp vbpc nfix={replica_nfix}

* control drivers
xdrst  vdd vss rep_rst rst    dbuf
xdchop vdd vss chop    chopd  dbuf
xden   vdd vss inen    inend  dbuf

* switches
xsw vdd vss rst chopd inend vthp vinp vinn vthn vcm gin_p gin_n gout_p gout_n
+ outp outn replica_sw

* integrator
xgm vdd vss gin_p gin_n gout_p gout_n vcm vbn vbnc vbp vbpc gm1
xcp outp vss b0 b1 b2 b3 b4 b5 cap_array nfix={nfix}
xcn outn vss b0 b1 b2 b3 b4 b5 cap_array nfix={nfix}

* A core node also carries the input of the next gm unit. A live unit stands
* in for it, so the gate capacitance tracks the core over bias and corners.
xdummy vdd vss outp outn dummy_out dummy_out vcm vbn vbnc vbp vbpc gm1

.ends replica
