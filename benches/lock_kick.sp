hackle lock kick: how close to the threshold a ph1 switch kick on v2 flips the trigger
.include "$ROOT/ip/hackle_quant.spice"

.param ra=-40m rb=40m
.param side=0 margin=10m kick=0 kick_rise=6n kick_fall=10n
.param period=390.625n t_first=3u
.csparam period={period}
.csparam vdd={vdd}
.csparam t_first={t_first}

* rails
vdd vd0 0 {vdd}
rdd vd0 vdda 2
rss vssa 0 2

* differential input: threshold ramp, or a level that closes in on the threshold
* from 10 mV and is kicked toward it at the start of each ph1
* The kick rises in 6 ns and decays in 10 ns, the shape of the kick on v2 in lock_edge.
vramp dif n1 pwl(0 {ra} 1u {ra} 9u {rb} 17u {ra})
vlevel n1 n2 pwl(0 {side*10m} 1.5u {side*10m} 2.5u {side*margin})
vkick n2 0 pulse(0 {-side*kick} {t_first} {kick_rise} {kick_fall} 0 {period})

* int2 output as seen by the quantizer
bp inps 0 v=0.9+v(dif)/2
bn inns 0 v=0.9-v(dif)/2
rp inps inp 5k
rn inns inn 5k
cp inp 0 0.5p
cn inn 0 0.5p

* ph1b through the clock driver resistance, low in ph1, with the first kick one period in
vck clks 0 pulse({vdd} 0 {t_first - period} 1n 1n {period/2 - 1n} {period})
rck clks clk 500

* bias, with diodes for the integrators' inputs
ven en_s vssa {vdd}
ren en_s en 1k
xbias vdda vssa en pd pdb ib1 ib2 ibias hackle_bias
xl1 ib1 ib1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xq vdda vssa inp inn clk d db pd ibias hackle_quant
cd d 0 50f
cdb db 0 30f

.control
* threshold from a slow ramp up and down, as in the bounce bench
tran 5n 17u 0 5n
let u = (v(xq.trig)-v(vssa))/(v(vdda)-v(vssa))
let c = (time gt 1e-6) and (u gt 0.5)
let tup = vecmin(time + 1 - c)
let c = (time gt tup+1e-7) and (u lt 0.5)
let tdn = vecmin(time + 1 - c)
if (tup gt 0.5) or (tdn gt 0.5)
  echo "The trigger did not follow the threshold ramp."
  quit 1
end
meas tran vup find v(dif) at=$&tup
meas tran vdn find v(dif) at=$&tdn
let vth = (vup + vdn)/2
set vth = "$&vth"
let threshold_mv = vth*1e3
print threshold_mv
alterparam ra=$vth
alterparam rb=$vth

* Kicks of 1.5 mV, about the largest toward the threshold in lock_edge, and of 15 mV,
* about the largest in either direction. Each margin is tried on both sides. A flip is
* any trigger transition after the first kick, and a wrong bit is a retimed level that
* differs from the side of the input. The search keeps the largest margin that flips.
set amplitude = 1.5m
set controls = 0
set round = 0
while $round < 2
  alterparam kick=$amplitude
  set flip_lo = 0
  let tmp = 4*$amplitude
  set flip_hi = "$&tmp"
  set wrong_at = 0
  set kick_seen = 0
  set pass = 0
  while $pass < 8
    if $pass = 0
      set trial = $flip_hi
    else
      let tmp = ($flip_lo + $flip_hi)/2
      set trial = "$&tmp"
    end
    alterparam margin=$trial
    set flipped = 0
    set wrong = 0
    set side = -1
    while $side < 2
      alterparam side=$side
      reset
      tran 1n 4.6u 0 1n
      let up = v(xq.trig) gt v(vdda)/2
      let points = length(up)
      let moves = abs(up[1,points-1] - up[0,points-2])
      let late = time[1,points-1] gt t_first
      let count = mean(moves*late)*length(moves)
      let dv = v(inp) - v(inn) - ($vth) - ($side)*($trial)
      let seen = -vecmin(($side)*dv*(time gt t_first)*(time lt t_first + 30n))
      let tmp = max($kick_seen, seen)
      set kick_seen = "$&tmp"
      let tmp = $flipped + (count gt 0)
      set flipped = "$&tmp"
      let k = 0
      while k < 4
        let t_dff = t_first + k*period + period/2 + 5n
        meas tran level find v(d) at=$&t_dff
        let tmp = $wrong + ((level gt vdd/2) ne ($side gt 0))
        set wrong = "$&tmp"
        let k = k + 1
      end
      let side = $side + 2
      set side = "$&side"
    end
    if $pass = 0
      if $flipped > 0
        echo "A kick flipped the trigger at the widest margin tried."
        set flip_lo = $flip_hi
        set wrong_at = $wrong
        set pass = 8
      end
    else
      if $flipped > 0
        set flip_lo = $trial
        set wrong_at = $wrong
      else
        set flip_hi = $trial
      end
    end
    let pass = $pass + 1
    set pass = "$&pass"
  end

  * control at half that margin with no kick, which must not flip
  let tmp = $flip_lo/2
  alterparam margin=$&tmp
  alterparam kick=0
  set control = 0
  set side = -1
  while $side < 2
    alterparam side=$side
    reset
    tran 1n 4.6u 0 1n
    let up = v(xq.trig) gt v(vdda)/2
    let points = length(up)
    let moves = abs(up[1,points-1] - up[0,points-2])
    let late = time[1,points-1] gt t_first
    let tmp = $control + mean(moves*late)*length(moves)
    set control = "$&tmp"
    let side = $side + 2
    set side = "$&side"
  end

  let flip = $flip_lo*1e3
  let seen = $kick_seen*1e3
  if $round = 0
    echo "small_kick_mv = $&seen"
    echo "small_flip_mv = $&flip"
    echo "small_flip_wrong_bits = $wrong_at"
  else
    echo "large_kick_mv = $&seen"
    echo "large_flip_mv = $&flip"
    echo "large_flip_wrong_bits = $wrong_at"
  end
  let tmp = $controls + $control
  set controls = "$&tmp"
  set amplitude = 15m
  let round = $round + 1
  set round = "$&round"
end
echo "control_flips = $controls"
.endc
.end
