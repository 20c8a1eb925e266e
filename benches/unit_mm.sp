two transconductor units on one bias: Gm match and the devices behind it
*------------------------------------------------------------------------------
* unit_mm.sp  Gm of two independent units and their difference
*------------------------------------------------------------------------------
* Unit a stands for the replica and unit b for a core unit. Each has its own
* cmfb1 and both share one bias cell, as in the IP, so only the units' own
* devices separate them.
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb1.spice

* supplies and bias
vdd      vdd     0       {vdd}
iref     vdd     iref    10u
xbias    vdd 0 iref vcm vbn vbnc vbp vbpc bias

* input drive, a buffered copy of vcm
ecm      cmref   0       vcm 0 1
vip      inp     cmref   dc 0 ac 0.5
ein      inn     cmref   inp cmref -1

* units with their outputs held at vcm
vopa     outpa   cmref   dc 0 ac 0
vona     outna   cmref   dc 0 ac 0
xunita   vdd 0 inp inn outpa outna cmca vbn vbnc vbp vbpc ota
xcmfba   vdd 0 outpa outna vcm cmca vbn vbnc vbp vbpc cmfb1
vopb     outpb   cmref   dc 0 ac 0
vonb     outnb   cmref   dc 0 ac 0
xunitb   vdd 0 inp inn outpb outnb cmcb vbn vbnc vbp vbpc ota
xcmfbb   vdd 0 outpb outnb vcm cmcb vbn vbnc vbp vbpc cmfb1

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale

* operating point of each unit
* Tail current and input gm are summed over the fingers of a side. The
* degeneration is read from its two halves, body and head.
op
let ntail = 10
let nin = 2
foreach unit a b
  let itp = 0
  let itn = 0
  let idx = 0
  while idx < ntail
    set k = "$&idx"
    let itp = itp + @m.xunit{$unit}.xtailp{$k}.msky130_fd_pr__nfet_01v8[id]
    let itn = itn + @m.xunit{$unit}.xtailn{$k}.msky130_fd_pr__nfet_01v8[id]
    let idx = idx + 1
  end
  let gmp = 0
  let gmn = 0
  let idx = 0
  while idx < nin
    set k = "$&idx"
    let gmp = gmp + @m.xunit{$unit}.xinp{$k}.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gmn = gmn + @m.xunit{$unit}.xinn{$k}.msky130_fd_pr__nfet_01v8_lvt[gm]
    let idx = idx + 1
  end
  let itail_p_{$unit}_ua = itp*1e6
  let itail_n_{$unit}_ua = itn*1e6
  let gmin_p_{$unit}_us = gmp*1e6
  let gmin_n_{$unit}_us = gmn*1e6
  let pair_kohm_{$unit} = (1/gmp + 1/gmn)*1e-3
  let rdega = @r.xunit{$unit}.xdega.rbody[resistance] + @r.xunit{$unit}.xdega.rhead[resistance]
  let rdegb = @r.xunit{$unit}.xdegb.rbody[resistance] + @r.xunit{$unit}.xdegb.rhead[resistance]
  let res_{$unit}_kohm = 1e-3/(1/rdega + 1/rdegb)
end
print itail_p_a_ua itail_n_a_ua itail_p_b_ua itail_n_b_ua
print gmin_p_a_us gmin_n_a_us gmin_p_b_us gmin_n_b_us
print pair_kohm_a pair_kohm_b res_a_kohm res_b_kohm

* Gm at 1 kHz and 10 MHz
ac lin 1 1k 1k
let gm_a = real(i(vopa) - i(vona))/2
let gm_b = real(i(vopb) - i(vonb))/2
let gm_a_us = gm_a*1e6
let gm_b_us = gm_b*1e6
let pair_share_pct = 100*op1.pair_kohm_a*1e3*gm_a
print gm_a_us gm_b_us pair_share_pct

ac lin 1 10meg 10meg
let y21a = (i(vopa) - i(vona))/2
let y21b = (i(vopb) - i(vonb))/2
let gm10_a_us = abs(y21a)*1e6
let gm10_b_us = abs(y21b)*1e6
let phase_a_deg = -180/pi*cph(y21a)
let phase_b_deg = -180/pi*cph(y21b)
let gm_diff_pct = 100*(abs(y21a)/abs(y21b) - 1)
print gm10_a_us gm10_b_us phase_a_deg phase_b_deg gm_diff_pct
.endc
.end
