*------------------------------------------------------------------------------
* replica.spice  Replica integrator for the array calibration
*------------------------------------------------------------------------------
* nfix sets the fixed part of both replica arrays. It is trimmed with the nodecap
* bench, which reads the replica node integrating (window open, gm connected),
* so that it matches the geometric mean of core nodes 1 and 2 (the notch rests
* on sqrt(C1 C2)), less the half unit that the core carries. The core nodes
* carry more gate capacitance and the replica more MIM, so the match moves with
* the corners; 41.75 gives the least worst case of the three (-6.0 fF at tt,
* +5.7 fF at slow, -0.6 fF at fast, schematic). The value is one global
* parameter, so bench copies of this level take the same trim and a new core
* view is re-trimmed here alone.
.param replica_nfix = 41.75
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
