int1 and int2 largest steps for the model's slew rates
.param tclk=390.625n
.param thalf=195.3125n

* supplies and references
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vdd3 vdda3 0 {vdd}
vrefp refp_s 0 1.3
rrefp refp_s refp 100
vrefn refn_s 0 0.5
rrefn refn_s refn 100
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 100

* input steps to full scale in ph2 of clock 25, sampled in ph1 of clock 26
vinp inp_s 0 pwl(0 0.9 {25*tclk+thalf+50n} 0.9 {25*tclk+thalf+51n} 1.3)
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 0.9 {25*tclk+thalf+50n} 0.9 {25*tclk+thalf+51n} 0.5)
rinn inn_s inn 1k

* bias
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdda3 0 en pd pdb ib1 ib2 ib3 hackle_bias

* two-phase clock, 2 ns gaps, early phases fall 1.5 ns ahead
vph1 ph1_s 0 pwl(0 0 2n 0 3n {vdd} {thalf-2n} {vdd} {thalf-1n} 0 {tclk} 0) r=0
rph1 ph1_s ph1 1k
vph1b ph1b_s 0 pwl(0 {vdd} 2n {vdd} 3n 0 {thalf-2n} 0 {thalf-1n} {vdd} {tclk} {vdd}) r=0
rph1b ph1b_s ph1b 1k
vph1e ph1e_s 0 pwl(0 0 2n 0 3n {vdd} {thalf-3.5n} {vdd} {thalf-2.5n} 0 {tclk} 0) r=0
rph1e ph1e_s ph1e 1k
vph1eb ph1eb_s 0 pwl(0 {vdd} 2n {vdd} 3n 0 {thalf-3.5n} 0 {thalf-2.5n} {vdd} {tclk} {vdd}) r=0
rph1eb ph1eb_s ph1eb 1k
vph2 ph2_s 0 pwl(0 0 {thalf+2n} 0 {thalf+3n} {vdd} {tclk-2n} {vdd} {tclk-1n} 0 {tclk} 0) r=0
rph2 ph2_s ph2 1k
vph2b ph2b_s 0 pwl(0 {vdd} {thalf+2n} {vdd} {thalf+3n} 0 {tclk-2n} 0 {tclk-1n} {vdd} {tclk} {vdd}) r=0
rph2b ph2b_s ph2b 1k
vph2e ph2e_s 0 pwl(0 0 {thalf+2n} 0 {thalf+3n} {vdd} {tclk-3.5n} {vdd} {tclk-2.5n} 0 {tclk} 0) r=0
rph2e ph2e_s ph2e 1k
vph2eb ph2eb_s 0 pwl(0 {vdd} {thalf+2n} {vdd} {thalf+3n} 0 {tclk-3.5n} 0 {tclk-2.5n} {vdd} {tclk} {vdd}) r=0
rph2eb ph2eb_s ph2eb 1k

* bit alternating from clock to clock, low in ph2 of clock 26
* With u = 0 and y alternating, both integrators stay near zero while the
* virtual grounds walk from VCM to VREFP after reset.
vd d_s 0 pulse(0 {vdd} {tclk+thalf-0.5n} 1n 1n {tclk-1n} {2*tclk})
rd d_s d 1k
vdb db_s 0 pulse({vdd} 0 {tclk+thalf-0.5n} 1n 1n {tclk-1n} {2*tclk})
rdb db_s db 1k
vrst rst_s 0 pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
rrst rst_s rst 1k

* int1 with int2 as its load, and a second int2 on the input
x1 vdda1 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o1p o1n o1p o1n vx1p vx1n cmc1 ib1 hackle_int1
x2 vdda2 0 o1p o1n refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o2p o2n o2p o2n vx2p vx2n cmc2 ib2 hackle_int2
x3 vdda3 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o3p o3n o3p o3n vx3p vx3n cmc3 ib3 hackle_int2
cw_q2p o2p 0 30f $ estimated preamplifier input
cw_q2n o2n 0 30f $ estimated preamplifier input
cw_q3p o3p 0 30f $ estimated preamplifier input
cw_q3n o3n 0 30f $ estimated preamplifier input

.control
save o1p o1n o3p o3n
* A 2 ns step limit; the truncation-error control sets the steps at the edges.
* Against a 0.5 ns limit it runs in 18 s instead of 48 s (extracted int1, fingers
* merged) and moves kick1 and kick2 by at most 0.9% (ff_hot) and the slew rates by
* at most 0.25%, where 0.25 ns against 0.5 ns already moves the kicks by 0.3% at tt.
tran 2n 10.57u
let v1 = v(o1p) - v(o1n)
let v3 = v(o3p) - v(o3n)

* ph2 of clock 26: steps of a1 (1 - (-1)) and a2 + b2 of full scale
* When ph2 closes, the input charge moves the virtual grounds at once and the
* outputs follow them the wrong way (only the CMFB capacitors load them), so each
* step is read as that kick, then the slew rate of the return, taken between a
* quarter and three quarters of the way from the kick to the end.
let t_start = 26*390.625e-9 + 195.3125e-9 + 2.5e-9
let t_end = 27*390.625e-9 - 2e-9
let t_kick = t_start + 20e-9
let t_early = t_end - 55e-9
foreach stage 1 3
  if $stage = 1
    let v = v1
  else
    let v = v3
  end
  meas tran v_start find v at=$&t_start
  meas tran v_end find v at=$&t_end
  meas tran v_early find v at=$&t_early
  meas tran v_kick min v from=$&t_start to=$&t_kick
  meas tran t_kick_min min_at v from=$&t_start to=$&t_kick
  let l25 = v_kick + 0.25*(v_end - v_kick)
  let l75 = v_kick + 0.75*(v_end - v_kick)
  meas tran t25 when v=l25 rise=1 from=$&t_kick_min
  meas tran t75 when v=l75 rise=1 from=$&t_kick_min
  let step = 1000*(v_end - v_start)
  let kick = (v_start - v_kick)/(v_end - v_start)
  let slew = 0.5*(v_end - v_kick)/(t75 - t25)*1e-6
  let settle = 1000*abs(v_end - v_early)
  set step_$stage = "$&step"
  set kick_$stage = "$&kick"
  set slew_$stage = "$&slew"
  set settle_$stage = "$&settle"
end
echo "step1_mv = $step_1"
echo "step2_mv = $step_3"
echo "kick1 = $kick_1"
echo "kick2 = $kick_3"
echo "slew1_v_us = $slew_1"
echo "slew2_v_us = $slew_3"
echo "settle1_mv = $settle_1"
echo "settle2_mv = $settle_3"
.endc
.end
