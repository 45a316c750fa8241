hackle lock edge: retimed bits against the settled sign of v2, whole macro on transistors
.include $ROOT/ip/hackle_quant.spice
.include $ROOT/ip/hackle_core.spice
.include $ROOT/ip/hackle.spice
.csparam vin_fs={vin_fs}
.csparam vdd={vdd}
.csparam vth_mv={vth_mv}

.param period=390.625n
.param t_ramp=2u
.param t_edge=3u
.param t_release={t_edge+1n}
.param record=256
.csparam period={period}
.csparam t_edge={t_edge}
.csparam t_release={t_release}
.csparam record={record}

* supplies ramped with PD high
vdda_src vdda_b 0 pwl(0 0 {t_ramp} {vdd})
rvdda vdda_b vdda 1
cvdda vdda 0 1n
rvssa vssa 0 1
vddd_src vddd_b 0 pwl(0 0 {t_ramp} {vddd})
rvddd vddd_b vddd 1
rvssd vssd 0 1

* references and input through their source impedances
vrefp_src vrefp_b 0 1.30
rrefp vrefp_b vrefp 50
crefp vrefp 0 100p
vrefn_src vrefn_b 0 0.50
rrefn vrefn_b vrefn 50
crefn vrefn 0 100p
vcm_src vcm_b 0 0.90
rcm vcm_b vcm 50
ccm vcm 0 100p
* channel 0 converts; channels 1 and 2 sit at the opposite level
vin0p_src vin0p_b 0 {0.90 + 0.4*vin_fs}
rin0p vin0p_b vin0p 1k
cin0p vin0p 0 5p
vin0n_src vin0n_b 0 {0.90 - 0.4*vin_fs}
rin0n vin0n_b vin0n 1k
cin0n vin0n 0 5p
vin1p_src vin1p_b 0 {0.90 - 0.4*vin_fs}
rin1p vin1p_b vin1p 1k
cin1p vin1p 0 5p
vin1n_src vin1n_b 0 {0.90 + 0.4*vin_fs}
rin1n vin1n_b vin1n 1k
cin1n vin1n 0 5p
vin2p_src vin2p_b 0 {0.90 - 0.4*vin_fs}
rin2p vin2p_b vin2p 1k
cin2p vin2p 0 5p
vin2n_src vin2n_b 0 {0.90 + 0.4*vin_fs}
rin2n vin2n_b vin2n 1k
cin2n vin2n 0 5p

* clock with a rising edge at t_edge, PD released 1 ns after it
vclk_src clk_b 0 pulse(0 {vddd} {t_edge - 7*period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_b clk 1k
vpd_src pd_b 0 pwl(0 0 {t_ramp} {vddd} {t_release} {vddd} {t_release + 1n} 0)
rpd pd_b pd 1k

* SEL pins held low: channel 0
vsel1_src sel1_b 0 0
rsel1 sel1_b sel1 1k
vsel0_src sel0_b 0 0
rsel0 sel0_b sel0 1k
vscan_src scan_b 0 0
rscan scan_b scan 1k
vosr_src osr_b 0 0
rosr osr_b osr 1k

xdut vdda vssa vddd vssd clk pd vin0p vin0n vin1p vin1n vin2p vin2n vrefp vrefn vcm sel1 sel0 scan osr data valid
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2
+ word1 word0 word_valid ch1 ch0 ovr hackle
.include $ROOT/benches/digital_loads.inc
cdata data 0 20f
cvalid valid 0 20f

.save v(data) v(valid) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(xdut.xcore.xquant.trig)
.option xtrtol=7 klu
* VALID near 22.5 us, then the record and two spare periods
.tran 5n 123.6u

.control
run

meas tran t_valid when v(valid)={vdd/2} rise=1
let first = floor((t_valid - t_edge)/period + 0.5)
let t_stop = t_edge + (first + record + 1)*period
if t_stop gt 123.6u
  echo "The record runs past the end of the transient."
  quit 1
end

let v2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)
let vth = vth_mv*1e-3
let up = v(xdut.xcore.xquant.trig) gt vdd/2
let points = length(up)
let flips = abs(up[1,points-1] - up[0,points-2])
let t_flip = time[1,points-1]

* One clock per bit. v2 is read at the end of ph2 and again at the end of ph1, just before
* the DFF retimes the trigger, and the bit is read after that edge. With high resistors
* v2 still moves by a millivolt or two in ph1, so a bit that follows v2 across the threshold
* after ph2 is counted apart from one that the trigger got wrong.
let wrong = 0
let crossed = 0
let late = 0
let slow = 0
let followed = 0
let reached = 0
let kick_toward = 0
let kick_away = 0
let held_step = 0
let closest = 1
let near = 0
let zero_top = -1
let one_bottom = 1
let bits = vector(128)
let k = 0
while k < record
  let t_ph1 = t_edge + (first + k)*period
  let t_settled = t_ph1 - 5n
  let t_kick = t_ph1 + 30n
  let t_end = t_ph1 + period/2 - 5n
  let t_dff = t_ph1 + period/2 + 2n
  let t_bit = t_ph1 + period - 5n
  meas tran v2_settled find v2 at=$&t_settled
  meas tran v2_end find v2 at=$&t_end
  meas tran v2_high max v2 from=$&t_ph1 to=$&t_kick
  meas tran v2_low min v2 from=$&t_ph1 to=$&t_kick
  meas tran trig_before find v(xdut.xcore.xquant.trig) at=$&t_settled
  meas tran bit find v(data) at=$&t_bit
  let margin = v2_settled - vth
  let margin_end = v2_end - vth
  let side = margin gt 0
  let side_end = margin_end gt 0
  let bit_now = bit gt vdd/2
  let trig_now = trig_before gt vdd/2
  let moves = mean(flips*(t_flip gt t_ph1)*(t_flip lt t_dff))*length(flips)

  * kick beyond both ends of the ph1 settling, toward and away from the threshold
  let below = min(v2_settled, v2_end) - v2_low
  let above = v2_high - max(v2_settled, v2_end)
  let kick_toward = max(kick_toward, below*side_end + above*(1 - side_end))
  let kick_away = max(kick_away, above*side_end + below*(1 - side_end))
  let held_step = max(held_step, abs(v2_end - v2_settled))
  let same = side eq side_end
  let reach = same*(side*(v2_low lt vth) + (1 - side)*(v2_high gt vth))
  let reached = reached + reach
  let closest = min(closest, abs(margin_end))
  let near = near + (abs(margin_end) lt 2m)

  * classes of mismatch
  let miss = bit_now ne side
  let miss_end = bit_now ne side_end
  let wrong = wrong + miss
  let crossed = crossed + miss*(1 - miss_end)
  let hazard = miss*miss_end*(moves gt 0)*(trig_now eq side)
  let late = late + hazard
  let slow = slow + miss_end*(1 - hazard)
  let followed = followed + (moves gt 1)*(trig_now eq side)
  if bit_now
    let one_bottom = min(one_bottom, v2_end)
  else
    let zero_top = max(zero_top, v2_end)
  end
  if miss + miss_end + reach + (moves gt 0)*(trig_now eq side)
    let tmp = margin*1e3
    let tmp_end = margin_end*1e3
    echo "bit $&k: margin $&tmp mV after ph2, $&tmp_end mV after ph1, trigger moves $&moves, trigger before $&trig_now, retimed $&bit_now"
  end
  if k lt 128
    let bits[k] = bit_now
  end
  let k = k + 1
end

* figures
echo "wrong_bits = $&wrong"
echo "crossed_bits = $&crossed"
echo "late_bits = $&late"
echo "slow_bits = $&slow"
echo "followed_kicks = $&followed"
echo "kick_crossings = $&reached"
echo "near_bits = $&near"
let tmp = closest*1e3
echo "closest_mv = $&tmp"
let tmp = held_step*1e3
echo "held_step_mv = $&tmp"
let tmp = kick_toward*1e3
echo "kick_mv = $&tmp"
let tmp = kick_away*1e3
echo "kick_away_mv = $&tmp"
let tmp = zero_top*1e3
echo "zero_top_mv = $&tmp"
let tmp = one_bottom*1e3
echo "one_bottom_mv = $&tmp"
echo "# hackle lock edge bitstream, 128 bits after VALID" > bits.txt
echo "# vin_fs $&vin_fs" >> bits.txt
echo $&bits >> bits.txt
.endc
.end
