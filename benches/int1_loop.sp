hackle_int1 loop gain at the oa/out break, integrating and hold states
.include $ROOT/ip/hackle_bias.spice
.include $ROOT/ip/hackle_int2.spice

.param hold=0

* supplies and references
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vrefp refp_s 0 1.3
rrefp refp_s refp 100
vrefn refn_s 0 0.5
rrefn refn_s refn 100
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 100
vinp inp_s 0 0.9
rinp inp_s inp 1k
vinn inn_s 0 0.9
rinn inn_s inn 1k

* bias, with a diode for the quantizer's input
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdda1 0 en pd pdb ib1 ib2 ibq hackle_bias
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases held at DC, hold=0 for ph2, hold=1 for ph1
vph1 ph1_s 0 {vdd*hold}
rph1 ph1_s ph1 1k
vph1b ph1b_s 0 {vdd*(1-hold)}
rph1b ph1b_s ph1b 1k
vph1e ph1e_s 0 {vdd*hold}
rph1e ph1e_s ph1e 1k
vph1eb ph1eb_s 0 {vdd*(1-hold)}
rph1eb ph1eb_s ph1eb 1k
vph2 ph2_s 0 {vdd*(1-hold)}
rph2 ph2_s ph2 1k
vph2b ph2b_s 0 {vdd*hold}
rph2b ph2b_s ph2b 1k
vph2e ph2e_s 0 {vdd*(1-hold)}
rph2e ph2e_s ph2e 1k
vph2eb ph2eb_s 0 {vdd*hold}
rph2eb ph2eb_s ph2eb 1k
vd d_s 0 {vdd}
rd d_s d 1k
vdb db_s 0 0
rdb db_s db 1k
vrst rst_s 0 0
rrst rst_s rst 1k

* device under test and its next stage
x1 vdda1 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst oa_p oa_n outp outn vx_p vx_n cmc ib1 hackle_int1
x2 vdda2 0 outp outn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o2p o2n o2p o2n vx2_p vx2_n cmc2 ib2 hackle_int2
cw_qp o2p 0 30f $ estimated preamplifier input
cw_qn o2n 0 30f $ estimated preamplifier input

* Tian probes at the break
vinj_p outp oa_p dc 0 ac 0
vinj_n outn oa_n dc 0 ac 0
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0

* DC ties for nodes that only see capacitors in these states
* We tie cmc to the refresh level shifted by the output common-mode error,
* which is where the refreshed CMFB capacitors hold it over many clocks. A tie
* to the bare refresh level leaves the output common mode to the current
* balance of the OTA (767 mV off at ff_hot), so the check below could never pass.
rtvx_p vx_p refp 1g
rtvx_n vx_n refp 1g
bcm cm_tie 0 v = v(ib1) + 0.5*(v(outp) + v(outn)) - v(vcm)
rtcm cm_tie cmc 1g
rt2vx_p vx2_p refp 1g
rt2vx_n vx2_n refp 1g
bcm2 cm2_tie 0 v = v(ib2) + 0.5*(v(o2p) + v(o2n)) - v(vcm)
rt2cm cm2_tie cmc2 1g

.control
save oa_p oa_n outp outn vinj_p#branch vinj_n#branch vx_p vx_n refp vcm vdd1#branch
foreach state 0 1
  if $state = 1
    alterparam hold = 1
    reset
  end

  * operating point check
  op
  let vx_err = 1000*max(abs(v(vx_p) - v(refp)), abs(v(vx_n) - v(refp)))
  let cm_err = 1000*abs(0.5*(v(outp) + v(outn)) - v(vcm))
  let ok = (vx_err le 10) and (cm_err le 20)
  if $state = 0
    let isup = -vdd1#branch*1e6
    set vx_err_0 = "$&vx_err"
    set cm_err_0 = "$&cm_err"
    set ok_0 = "$&ok"
    set isup_0 = "$&isup"
  else
    set vx_err_1 = "$&vx_err"
    set cm_err_1 = "$&cm_err"
    set ok_1 = "$&ok"
  end

  * differential then common mode
  foreach mode 0 1
    alter @vinj_p[acmag] = 1
    alter @vinj_n[acmag] = 1
    alter @iinj_p[acmag] = 0
    alter @iinj_n[acmag] = 0
    if $mode = 0
      set sign = -1
      alter @vinj_n[acphase] = 180
      alter @iinj_n[acphase] = 180
    else
      set sign = 1
      alter @vinj_n[acphase] = 0
      alter @iinj_n[acphase] = 0
    end
    * voltage injection, then current injection
    ac dec 20 1 10g
    set vplot = "$curplot"
    let tvx = -(oa_p + oa_n*$sign)/(outp + outn*$sign)
    alter @vinj_p[acmag] = 0
    alter @vinj_n[acmag] = 0
    alter @iinj_p[acmag] = 1
    alter @iinj_n[acmag] = 1
    ac dec 20 1 10g
    let tv = {$vplot}.tvx
    let iret = 0.5*(vinj_p#branch + vinj_n#branch*$sign)
    let ti = iret/(1 - iret)
    let t = (tv*ti - 1)/(tv + ti + 2)

    * The ties cut the loop below about 30 Hz, so the DC gain is read as the plateau.
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac ugf when tdb=0 fall=last
    meas ac phu find tph at=ugf
    let tmag = mag(t)
    meas ac tmax max tmag
    let pm = 180 + phu
    let gdb = 20*log10(tmax)
    set pm_{$state}_{$mode} = "$&pm"
    set ugf_{$state}_{$mode} = "$&ugf"
    set gdb_{$state}_{$mode} = "$&gdb"
  end
end

* rows fail when the operating point is not the real one
echo state 0: vx $vx_err_0 mV, cm $cm_err_0 mV, dm $pm_0_0 deg at $ugf_0_0 Hz, cm $pm_0_1 deg at $ugf_0_1 Hz
echo state 1: vx $vx_err_1 mV, cm $cm_err_1 mV, dm $pm_1_0 deg at $ugf_1_0 Hz, cm $pm_1_1 deg at $ugf_1_1 Hz
let good = $ok_0 and $ok_1
let pm_dm = $pm_0_0*good
let pm_cm = $pm_0_1*good
let pm_hold = min($pm_1_0, $pm_1_1)*good
let ugf_mhz = $ugf_0_0/1e6
let dc_gain_db = $gdb_0_0
echo "vx_err_mv = $vx_err_0"
echo "cm_err_mv = $cm_err_0"
echo "pm_dm = $&pm_dm"
echo "pm_cm = $&pm_cm"
echo "pm_hold = $&pm_hold"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "i_int1_ua = $isup_0"
.endc
.end
