quantizer threshold, decision delay and lock window for the model
.include "$ROOT/ip/hackle_quant.spice"

.param lo=-40m hi=40m t1=1u t2=5u t3=5.001u t4=9u

* rails
vdd vdda 0 {vdd}
vss vssa 0 0

* int2 output as seen by the quantizer
vin dif 0 pwl(0 {lo} {t1} {lo} {t2} {hi} {t3} {hi} {t4} {lo})
bp inps 0 v=0.9+v(dif)/2
bn inns 0 v=0.9-v(dif)/2
rp inps inp 5k
rn inns inn 5k
cp inp 0 0.5p
cn inn 0 0.5p

* ph1b through the clock driver resistance
vck clks 0 pulse(0 {vdd} 20n 1n 1n 194.3125n 390.625n)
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
save dif xq.trig vdda

* threshold from a slow ramp up and down
tran 5n 9u 0 5n
let u = v(xq.trig)/v(vdda)
let c = (time gt 0.5e-6) and (u gt 0.5)
let tup = vecmin(time + 1 - c)
let c = (time gt tup+1e-7) and (u lt 0.5)
let tdn = vecmin(time + 1 - c)
if (tup gt 0.5) or (tdn gt 0.5)
  echo The trigger did not follow the threshold ramp.
  quit 1
end
meas tran vup find v(dif) at=$&tup
meas tran vdn find v(dif) at=$&tdn
let vth = (vup + vdn)/2
let threshold_mv = vth*1e3
echo "threshold_mv = $&threshold_mv"
let tmp = vth - 10m
set vn = "$&tmp"
let tmp = vth + 10m
set vp = "$&tmp"

* decision delay for a 10 mV step each way
set t0 = 0.3e-6
foreach edge 1 0
  if $edge = 1
    alterparam lo=$vn
    alterparam hi=$vp
  else
    alterparam lo=$vp
    alterparam hi=$vn
  end
  let tmp = $t0 + 1n
  alterparam t1=$t0
  alterparam t2=$&tmp
  alterparam t3=1
  alterparam t4=2
  reset
  tran 1n 0.9u 0 1n
  let u = v(xq.trig)/v(vdda)
  if $edge = 1
    let c = (time gt $t0) and (u gt 0.5)
  else
    let c = (time gt $t0) and (u lt 0.5)
  end
  let td = vecmin(time + 1 - c)
  if td gt 0.5
    echo The trigger did not follow a 10 mV step.
    quit 1
  end
  let tmp = td - $t0
  set delay_{$edge} = "$&tmp"
end
let delay_rise_ns = $delay_1*1e9
let delay_fall_ns = $delay_0*1e9
let delay_ns = (delay_rise_ns + delay_fall_ns)/2
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"

* lock: the input reverses 5 ns after the decision and stays there
* The run is long enough for a window of several microseconds, so that a
* stretched window is measured and never cut off.
foreach edge 1 0
  if $edge = 1
    alterparam lo=$vn
    alterparam hi=$vp
    let tmp = $t0 + $delay_1 + 5e-9
  else
    alterparam lo=$vp
    alterparam hi=$vn
    let tmp = $t0 + $delay_0 + 5e-9
  end
  set tr = "$&tmp"
  alterparam t1=$t0
  let tmp = $t0 + 1n
  alterparam t2=$&tmp
  alterparam t3=$tr
  let tmp = $tr + 1n
  alterparam t4=$&tmp
  reset
  tran 2n 6.3u 0 2n
  let u = v(xq.trig)/v(vdda)
  if $edge = 1
    let c = (time gt $t0) and (u gt 0.5)
    let td = vecmin(time + 1 - c)
    let c = (time gt td) and (u lt 0.5)
    let other = $delay_0
  else
    let c = (time gt $t0) and (u lt 0.5)
    let td = vecmin(time + 1 - c)
    let c = (time gt td) and (u gt 0.5)
    let other = $delay_1
  end
  let tf = vecmin(time + 1 - c)
  if tf gt 0.5
    echo The trigger stayed locked to the end of the run.
    quit 1
  end
  let tmp = tf - td - other
  set lock_{$edge} = "$&tmp"
end
let lock_rise_ns = $lock_1*1e9
let lock_fall_ns = $lock_0*1e9
let lock_ns = max($lock_1, $lock_0)*1e9
echo "lock_rise_ns = $&lock_rise_ns"
echo "lock_fall_ns = $&lock_fall_ns"
echo "lock_ns = $&lock_ns"
.endc
.end
