*------------------------------------------------------------------------------
* replica.spice  Replica integrator for the array calibration
*------------------------------------------------------------------------------
* nfix sets the fixed part of both replica arrays, and wire the rest of the
* wiring of each replica side. Both are trimmed with the nodecap bench, which
* reads the replica node integrating (window open, gm connected), so that it
* matches the geometric mean of core nodes 1 and 2 (the notch rests on
* sqrt(C1 C2)), less the half unit that the core carries. The core is simulated
* extracted and carries about 320 fF of wiring a node, which does not follow the
* cap corner while MIM does, so one MIM trim can't match both slow and fast, and
* the pair with the least worst case over tt, slow and fast is taken (-3.4, +3.3
* and +3.4 fF at code 24). The replica is not drawn yet. Each of its arrays
* carries array_wiring, an estimate of the bottom-plate wiring that moves a drawn
* core node with the code, so the match holds over the codes (-3.7 to -2.5 fF
* from code 0 to 63 at tt), and wire stands for the node wiring that does not
* touch the bottom plates.
* Both are global parameters, so bench copies of this level take the same trim.
.param replica_nfix = 30.57
.param replica_wire = 182.6f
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

* array wiring
* cap_array brings out no bottom plates, so the wiring reaches them by their
* names inside each instance (xcp.bot0), which ngspice flattens onto the
* array's own nets. A renamed instance or net leaves the wiring on nodes of its
* own with no DC path, and ngspice then warns of a singular matrix there.
xwp outp vss xcp.bot0 xcp.bot1 xcp.bot2 xcp.bot3 xcp.bot4 xcp.bot5 array_wiring
xwn outn vss xcn.bot0 xcn.bot1 xcn.bot2 xcn.bot3 xcn.bot4 xcn.bot5 array_wiring

* A core node also carries the input of the next gm unit. A live unit stands
* in for it, so the gate capacitance tracks the core over bias and corners.
xdummy vdd vss outp outn dummy_out dummy_out vcm vbn vbnc vbp vbpc gm1

.ends replica
