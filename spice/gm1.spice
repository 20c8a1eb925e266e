*------------------------------------------------------------------------------
* gm1.spice  Transconductor of 1 unit with its common-mode loop
*------------------------------------------------------------------------------
.subckt gm1 vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc

xunit1  vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc ota
xcmfb   vdd vss outp outn vcm cmc vbn vbnc vbp vbpc cmfb1

.ends gm1
