transconductor unit: Gm, compression, HD3, output resistance, phase
*------------------------------------------------------------------------------
* ota_gm.sp  Transconductor unit bench with its own bias and CMFB
*------------------------------------------------------------------------------
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb1.spice
.include spice/refgen.spice

* supplies and bias
vdd      vdd     0       {vdd}
vddunit  vdd     vddu    0
vddcmfb  vdd     vddc    0
vddload  vdd     vddl    0
vddref   vdd     vddr    0
iref     vdd     iref    10u
xbias    vdd 0 iref vcm vbn vbnc vbp vbpc bias
xref     vddr 0 vthp vinp vinn vthn refgen

* input drive
* A copy of vcm keeps the bench from loading the divider.
ecm      cmref   0       vcm 0 1
vip      inp     cmref   dc 0 ac 0.5 sin(0 37.5m 1meg)
ein      inn     cmref   inp cmref -1

* unit with both outputs held at vcm
vop      outp    cmref   dc 0 ac 0
von      outn    cmref   dc 0 ac 0
xunit    vddu 0 inp inn outp outn cmc vbn vbnc vbp vbpc ota
xcmfb    vddc 0 outp outn vcm cmc vbn vbnc vbp vbpc cmfb1

* unit integrating onto 2 pF a side
xunitl   vddl 0 inp inn loadp loadn cmcl vbn vbnc vbp vbpc ota
xcmfbl   vddl 0 loadp loadn vcm cmcl vbn vbnc vbp vbpc cmfb1
cloadp   loadp   0       2p
cloadn   loadn   0       2p

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale

* operating point, supply currents and the replica's input
op
let vin = v(vinp) - v(vinn)
let vin_mv = vin*1e3
let ladder_ratio = (v(vthp) - v(vthn))/vin
let idd_unit_ua = i(vddunit)*1e6
let idd_cmfb_ua = i(vddcmfb)*1e6
let idd_bias_ua = (-i(vdd) - i(vddunit) - i(vddcmfb) - i(vddload) - i(vddref))*1e6
print idd_unit_ua idd_cmfb_ua idd_bias_ua vin_mv

* small-signal Gm and phase, outputs held so the current is y21
ac lin 1 1k 1k
let gm = (i(vop) - i(von))/2
let gm_us = real(gm)*1e6
print gm_us
ac lin 1 10meg 10meg
let y21 = (i(vop) - i(von))/2
let phase_10m_deg = -180/pi*cph(y21)
* The loaded unit also sees the phase lead of its own output conductance.
let integ = v(loadp) - v(loadn)
let integ_phase_10m_deg = -(180/pi*cph(integ) + 90)
print phase_10m_deg integ_phase_10m_deg

* output resistance, differential drive on the held outputs
alter vip ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1k 1k
let go = real(i(von) - i(vop))
let ro_gain = ac1.gm_us*1e-6/go
print ro_gain

* Vth/Vin that the replica needs with this output conductance, against the ladder
let leak = pi/ro_gain
let ratio_needed = 2*pi*(exp(leak) - 1)/leak
let ratio_error_pct = 100*(op1.ladder_ratio/ratio_needed - 1)
print ratio_needed ratio_error_pct
alter vop ac = 0
alter von ac = 0

* Large-signal Gm at plus and minus the ladder's Vin, the replica's own input at
* this corner. Offsets cancel in the difference.
let vip_high = op1.vin/2
let vip_low = -vip_high
set vip_low = $&vip_low
alter vip dc = $&vip_high
op
let iout = i(vop) - i(von)
set iout_high = $&iout
alter vip dc = $vip_low
op
let iout = i(vop) - i(von)
set iout_low = $&iout
alter vip dc = 0
let gm_vin_us = ($iout_high - $iout_low)/4/op1.vin*1e6
let compression_pct = 100*(1 - gm_vin_us/ac1.gm_us)
print gm_vin_us compression_pct

* saturation margin with the outputs 250 mV and the inputs 40 mV off vcm
* finger 0 of each device, whose fingers share their terminals
alter vop dc = 0.25
alter von dc = -0.25
alter vip dc = 40m
op
let m_tailp = abs(@m.xunit.xtailp0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xunit.xtailp0.msky130_fd_pr__nfet_01v8[vdsat])
let m_tailn = abs(@m.xunit.xtailn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xunit.xtailn0.msky130_fd_pr__nfet_01v8[vdsat])
let m_inp = abs(@m.xunit.xinp0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xunit.xinp0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_inn = abs(@m.xunit.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xunit.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_casn = abs(@m.xunit.xcasn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xunit.xcasn0.msky130_fd_pr__nfet_01v8[vdsat])
let m_casp = abs(@m.xunit.xcasp0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xunit.xcasp0.msky130_fd_pr__nfet_01v8[vdsat])
let m_topn = abs(@m.xunit.xtopn0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xunit.xtopn0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_topp = abs(@m.xunit.xtopp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xunit.xtopp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_loadn = abs(@m.xunit.xloadn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xunit.xloadn0.msky130_fd_pr__pfet_01v8[vdsat])
let m_loadp = abs(@m.xunit.xloadp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xunit.xloadp0.msky130_fd_pr__pfet_01v8[vdsat])
let m_trimn = abs(@m.xunit.xtrimn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xunit.xtrimn.msky130_fd_pr__pfet_01v8[vdsat])
let m_trimp = abs(@m.xunit.xtrimp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xunit.xtrimp.msky130_fd_pr__pfet_01v8[vdsat])
let margins = vector(12)
let margins[0] = m_tailp
let margins[1] = m_tailn
let margins[2] = m_inp
let margins[3] = m_inn
let margins[4] = m_casn
let margins[5] = m_casp
let margins[6] = m_topn
let margins[7] = m_topp
let margins[8] = m_loadn
let margins[9] = m_loadp
let margins[10] = m_trimn
let margins[11] = m_trimp
let sat_margin_mv = vecmin(margins)*1e3
print sat_margin_mv
alter vop dc = 0
alter von dc = 0
alter vip dc = 0

* HD3 of the output current, coherent over four periods after one
tran 0.5n 5u 1u 0.5n
linearize
let iout = i(vop) - i(von)
let npts = length(iout) - 1
let x = iout[0,npts-1]
let t = time[0,npts-1]
let w = 2*pi*1e6
let a1 = mean(x*cos(w*t))
let b1 = mean(x*sin(w*t))
let a3 = mean(x*cos(3*w*t))
let b3 = mean(x*sin(3*w*t))
let hd3_unit_dbc = 10*log10((a3^2 + b3^2)/(a1^2 + b1^2))
print hd3_unit_dbc
.endc
.end
