*------------------------------------------------------------------------------
* gm3.spice  Transconductor of 3 units with its common-mode loop
*------------------------------------------------------------------------------
.subckt gm3 vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc

xunit1  vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc ota
xunit2  vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc ota
xunit3  vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc ota
xcmfb   vdd vss outp outn vcm cmc vbn vbnc vbp vbpc cmfb

.ends gm3
