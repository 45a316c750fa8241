quantizer bounce margin: least overdrive and largest rail step inside the lock window
.include "$ROOT/ip/hackle_quant.spice"

.csparam search={search}
.csparam od_spec={od_mv*1m}
.csparam bounce_spec={bounce_mv*1m}
.csparam rise_set={window_rise_ns*1n}
.csparam fall_set={window_fall_ns*1n}
.csparam step_set={step_ns*1n}

.param ra=-40m rb=40m
.param sqlo=0 sqhi=0 h=200n t0=50n
.param rvlo=0 rvhi=0 ta=100n taur=300n tauf=300n
.param bdd1=0 bss1=0 bdd2=0 bss2=0
.param on1=1 onp1=1 off1=1.5 offp1=1 on2=1 onp2=1 off2=1.5 offp2=1

* bounce trains, one for each decision polarity
* Each train is a unit step on at on+k*onp and off at off+k*offp for period k, so that the
* arrival walks by its own step after each decision polarity. The trains hold 32 periods.
vtrain1 train1 0 pwl(0 0
+ {on1} 0 {on1+0.5n} 1 {off1} 1 {off1+0.5n} 0
+ {on1+1*onp1} 0 {on1+1*onp1+0.5n} 1 {off1+1*offp1} 1 {off1+1*offp1+0.5n} 0
+ {on1+2*onp1} 0 {on1+2*onp1+0.5n} 1 {off1+2*offp1} 1 {off1+2*offp1+0.5n} 0
+ {on1+3*onp1} 0 {on1+3*onp1+0.5n} 1 {off1+3*offp1} 1 {off1+3*offp1+0.5n} 0
+ {on1+4*onp1} 0 {on1+4*onp1+0.5n} 1 {off1+4*offp1} 1 {off1+4*offp1+0.5n} 0
+ {on1+5*onp1} 0 {on1+5*onp1+0.5n} 1 {off1+5*offp1} 1 {off1+5*offp1+0.5n} 0
+ {on1+6*onp1} 0 {on1+6*onp1+0.5n} 1 {off1+6*offp1} 1 {off1+6*offp1+0.5n} 0
+ {on1+7*onp1} 0 {on1+7*onp1+0.5n} 1 {off1+7*offp1} 1 {off1+7*offp1+0.5n} 0
+ {on1+8*onp1} 0 {on1+8*onp1+0.5n} 1 {off1+8*offp1} 1 {off1+8*offp1+0.5n} 0
+ {on1+9*onp1} 0 {on1+9*onp1+0.5n} 1 {off1+9*offp1} 1 {off1+9*offp1+0.5n} 0
+ {on1+10*onp1} 0 {on1+10*onp1+0.5n} 1 {off1+10*offp1} 1 {off1+10*offp1+0.5n} 0
+ {on1+11*onp1} 0 {on1+11*onp1+0.5n} 1 {off1+11*offp1} 1 {off1+11*offp1+0.5n} 0
+ {on1+12*onp1} 0 {on1+12*onp1+0.5n} 1 {off1+12*offp1} 1 {off1+12*offp1+0.5n} 0
+ {on1+13*onp1} 0 {on1+13*onp1+0.5n} 1 {off1+13*offp1} 1 {off1+13*offp1+0.5n} 0
+ {on1+14*onp1} 0 {on1+14*onp1+0.5n} 1 {off1+14*offp1} 1 {off1+14*offp1+0.5n} 0
+ {on1+15*onp1} 0 {on1+15*onp1+0.5n} 1 {off1+15*offp1} 1 {off1+15*offp1+0.5n} 0
+ {on1+16*onp1} 0 {on1+16*onp1+0.5n} 1 {off1+16*offp1} 1 {off1+16*offp1+0.5n} 0
+ {on1+17*onp1} 0 {on1+17*onp1+0.5n} 1 {off1+17*offp1} 1 {off1+17*offp1+0.5n} 0
+ {on1+18*onp1} 0 {on1+18*onp1+0.5n} 1 {off1+18*offp1} 1 {off1+18*offp1+0.5n} 0
+ {on1+19*onp1} 0 {on1+19*onp1+0.5n} 1 {off1+19*offp1} 1 {off1+19*offp1+0.5n} 0
+ {on1+20*onp1} 0 {on1+20*onp1+0.5n} 1 {off1+20*offp1} 1 {off1+20*offp1+0.5n} 0
+ {on1+21*onp1} 0 {on1+21*onp1+0.5n} 1 {off1+21*offp1} 1 {off1+21*offp1+0.5n} 0
+ {on1+22*onp1} 0 {on1+22*onp1+0.5n} 1 {off1+22*offp1} 1 {off1+22*offp1+0.5n} 0
+ {on1+23*onp1} 0 {on1+23*onp1+0.5n} 1 {off1+23*offp1} 1 {off1+23*offp1+0.5n} 0
+ {on1+24*onp1} 0 {on1+24*onp1+0.5n} 1 {off1+24*offp1} 1 {off1+24*offp1+0.5n} 0
+ {on1+25*onp1} 0 {on1+25*onp1+0.5n} 1 {off1+25*offp1} 1 {off1+25*offp1+0.5n} 0
+ {on1+26*onp1} 0 {on1+26*onp1+0.5n} 1 {off1+26*offp1} 1 {off1+26*offp1+0.5n} 0
+ {on1+27*onp1} 0 {on1+27*onp1+0.5n} 1 {off1+27*offp1} 1 {off1+27*offp1+0.5n} 0
+ {on1+28*onp1} 0 {on1+28*onp1+0.5n} 1 {off1+28*offp1} 1 {off1+28*offp1+0.5n} 0
+ {on1+29*onp1} 0 {on1+29*onp1+0.5n} 1 {off1+29*offp1} 1 {off1+29*offp1+0.5n} 0
+ {on1+30*onp1} 0 {on1+30*onp1+0.5n} 1 {off1+30*offp1} 1 {off1+30*offp1+0.5n} 0
+ {on1+31*onp1} 0 {on1+31*onp1+0.5n} 1 {off1+31*offp1} 1 {off1+31*offp1+0.5n} 0)
vtrain2 train2 0 pwl(0 0
+ {on2} 0 {on2+0.5n} 1 {off2} 1 {off2+0.5n} 0
+ {on2+1*onp2} 0 {on2+1*onp2+0.5n} 1 {off2+1*offp2} 1 {off2+1*offp2+0.5n} 0
+ {on2+2*onp2} 0 {on2+2*onp2+0.5n} 1 {off2+2*offp2} 1 {off2+2*offp2+0.5n} 0
+ {on2+3*onp2} 0 {on2+3*onp2+0.5n} 1 {off2+3*offp2} 1 {off2+3*offp2+0.5n} 0
+ {on2+4*onp2} 0 {on2+4*onp2+0.5n} 1 {off2+4*offp2} 1 {off2+4*offp2+0.5n} 0
+ {on2+5*onp2} 0 {on2+5*onp2+0.5n} 1 {off2+5*offp2} 1 {off2+5*offp2+0.5n} 0
+ {on2+6*onp2} 0 {on2+6*onp2+0.5n} 1 {off2+6*offp2} 1 {off2+6*offp2+0.5n} 0
+ {on2+7*onp2} 0 {on2+7*onp2+0.5n} 1 {off2+7*offp2} 1 {off2+7*offp2+0.5n} 0
+ {on2+8*onp2} 0 {on2+8*onp2+0.5n} 1 {off2+8*offp2} 1 {off2+8*offp2+0.5n} 0
+ {on2+9*onp2} 0 {on2+9*onp2+0.5n} 1 {off2+9*offp2} 1 {off2+9*offp2+0.5n} 0
+ {on2+10*onp2} 0 {on2+10*onp2+0.5n} 1 {off2+10*offp2} 1 {off2+10*offp2+0.5n} 0
+ {on2+11*onp2} 0 {on2+11*onp2+0.5n} 1 {off2+11*offp2} 1 {off2+11*offp2+0.5n} 0
+ {on2+12*onp2} 0 {on2+12*onp2+0.5n} 1 {off2+12*offp2} 1 {off2+12*offp2+0.5n} 0
+ {on2+13*onp2} 0 {on2+13*onp2+0.5n} 1 {off2+13*offp2} 1 {off2+13*offp2+0.5n} 0
+ {on2+14*onp2} 0 {on2+14*onp2+0.5n} 1 {off2+14*offp2} 1 {off2+14*offp2+0.5n} 0
+ {on2+15*onp2} 0 {on2+15*onp2+0.5n} 1 {off2+15*offp2} 1 {off2+15*offp2+0.5n} 0
+ {on2+16*onp2} 0 {on2+16*onp2+0.5n} 1 {off2+16*offp2} 1 {off2+16*offp2+0.5n} 0
+ {on2+17*onp2} 0 {on2+17*onp2+0.5n} 1 {off2+17*offp2} 1 {off2+17*offp2+0.5n} 0
+ {on2+18*onp2} 0 {on2+18*onp2+0.5n} 1 {off2+18*offp2} 1 {off2+18*offp2+0.5n} 0
+ {on2+19*onp2} 0 {on2+19*onp2+0.5n} 1 {off2+19*offp2} 1 {off2+19*offp2+0.5n} 0
+ {on2+20*onp2} 0 {on2+20*onp2+0.5n} 1 {off2+20*offp2} 1 {off2+20*offp2+0.5n} 0
+ {on2+21*onp2} 0 {on2+21*onp2+0.5n} 1 {off2+21*offp2} 1 {off2+21*offp2+0.5n} 0
+ {on2+22*onp2} 0 {on2+22*onp2+0.5n} 1 {off2+22*offp2} 1 {off2+22*offp2+0.5n} 0
+ {on2+23*onp2} 0 {on2+23*onp2+0.5n} 1 {off2+23*offp2} 1 {off2+23*offp2+0.5n} 0
+ {on2+24*onp2} 0 {on2+24*onp2+0.5n} 1 {off2+24*offp2} 1 {off2+24*offp2+0.5n} 0
+ {on2+25*onp2} 0 {on2+25*onp2+0.5n} 1 {off2+25*offp2} 1 {off2+25*offp2+0.5n} 0
+ {on2+26*onp2} 0 {on2+26*onp2+0.5n} 1 {off2+26*offp2} 1 {off2+26*offp2+0.5n} 0
+ {on2+27*onp2} 0 {on2+27*onp2+0.5n} 1 {off2+27*offp2} 1 {off2+27*offp2+0.5n} 0
+ {on2+28*onp2} 0 {on2+28*onp2+0.5n} 1 {off2+28*offp2} 1 {off2+28*offp2+0.5n} 0
+ {on2+29*onp2} 0 {on2+29*onp2+0.5n} 1 {off2+29*offp2} 1 {off2+29*offp2+0.5n} 0
+ {on2+30*onp2} 0 {on2+30*onp2+0.5n} 1 {off2+30*offp2} 1 {off2+30*offp2+0.5n} 0
+ {on2+31*onp2} 0 {on2+31*onp2+0.5n} 1 {off2+31*offp2} 1 {off2+31*offp2+0.5n} 0)

* rails with bounce
vdd vd0 0 {vdd}
ebdd1 vd1 vd0 train1 0 {bdd1}
ebdd2 vdds vd1 train2 0 {bdd2}
rdd vdds vdda 2
ebss1 vs1 0 train1 0 {bss1}
ebss2 vsss vs1 train2 0 {bss2}
rss vsss vssa 2

* differential input: threshold ramp, lock search, square wave
vramp dif n1 pwl(0 {ra} 1u {ra} 9u {rb} 17u {ra})
vsq n1 n2 pulse({sqlo} {sqhi} {t0} 1n 1n {h-1n} {2*h})
vrev n2 0 pwl(0 {rvlo} {ta} {rvlo} {ta+1n} {rvhi} {ta+taur} {rvhi} {ta+taur+1n} {rvlo}
+ {ta+400n} {rvlo} {ta+401n} {rvhi} {ta+800n} {rvhi} {ta+801n} {rvlo} {ta+800n+tauf} {rvlo} {ta+801n+tauf} {rvhi})

* int2 output as seen by the quantizer
bp inps 0 v=0.9+v(dif)/2
bn inns 0 v=0.9-v(dif)/2
rp inps inp 5k
rn inns inn 5k
cp inp 0 0.5p
cn inn 0 0.5p

* ph1b through the clock driver resistance
vck clks 0 pulse(0 {vdd} 20n 1n 1n 194.3125n 390.625n)
rck clks clk 500

* bias on the same bouncing rails, with diodes for the integrators' inputs
ven en_s vssa {vdd}
ren en_s en 1k
xbias vdda vssa en pd pdb ib1 ib2 ibias hackle_bias
xl1 ib1 ib1 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xq vdda vssa inp inn clk d db pd ibias hackle_quant
cd d 0 50f
cdb db 0 30f

.save v(dif) v(vdda) v(vssa) v(xq.trig) v(xq.pre) v(xq.x1.tail) v(xq.x1.mir)

.control
* Shell variables carry values from one tran to the next, because every tran
* opens a new plot and hides the vectors of the one before.
let tmp = search
set search = "$&tmp"
let tmp = od_spec
set odspec = "$&tmp"
let tmp = bounce_spec
set bspec = "$&tmp"
let tmp = rise_set
set rset = "$&tmp"
let tmp = fall_set
set fset = "$&tmp"
let tmp = step_set
set stepmax = "$&tmp"

* threshold from a slow ramp up and down
tran 5n 17u 0 5n
let u = (v(xq.trig)-v(vssa))/(v(vdda)-v(vssa))
let c = (time gt 1e-6) and (u gt 0.5)
let tup = vecmin(time + 1 - c)
let c = (time gt tup+1e-7) and (u lt 0.5)
let tdn = vecmin(time + 1 - c)
let stuck = (tup gt 0.5) or (tdn gt 0.5)
if stuck
  echo The trigger did not follow the threshold ramp.
  quit 1
end
meas tran vup find v(dif) at=$&tup
meas tran vdn find v(dif) at=$&tdn
meas tran pup find v(xq.pre) at=$&tup
meas tran pdn find v(xq.pre) at=$&tdn
let vth = (vup + vdn)/2
let tmp = (pup + pdn)/2
set preth = "$&tmp"
set vth = "$&vth"
let tmp = vth + 10m
set vp = "$&tmp"
let tmp = vth - 10m
set vn = "$&tmp"
let threshold_mv = vth*1e3
print threshold_mv

* lock window at 10 mV, as the bounce bench measures it
alterparam ra=0
alterparam rb=0
alterparam rvlo=$vn
alterparam rvhi=$vp
set ta = 100e-9
set lor = 0
set hir = 300e-9
set lof = 0
set hif = 300e-9
set lockr = 0
set lockf = 0
set pass = 0
while $pass < 8
  if $pass = 0
    set tr = $hir
    set tf = $hif
  else
    let tmp = ($lor + $hir)/2
    set tr = "$&tmp"
    let tmp = ($lof + $hif)/2
    set tf = "$&tmp"
  end
  alterparam taur=$tr
  alterparam tauf=$tf
  destroy all
  reset
  tran 1n 1.3u 0 1n
  let u = (v(xq.trig)-v(vssa))/(v(vdda)-v(vssa))
  let pre = v(xq.pre)
  let c = (time gt $ta) and (u gt 0.5)
  let decr = vecmin(time + 1 - c)
  let c = (time gt $ta+$tr) and (pre lt $preth)
  let prer = vecmin(time + 1 - c)
  let c = (time gt decr+1e-9) and (u lt 0.5)
  let swr = vecmin(time + 1 - c)
  let c = (time gt $ta+800e-9) and (u lt 0.5)
  let decf = vecmin(time + 1 - c)
  let c = (time gt $ta+800e-9+$tf) and (pre gt $preth)
  let pref = vecmin(time + 1 - c)
  let c = (time gt decf+1e-9) and (u gt 0.5)
  let swf = vecmin(time + 1 - c)
  if $pass = 0
    let stuck = (swr gt 0.5) or (swf gt 0.5)
    if stuck
      echo A reverse step 300 ns after the input step did not switch the trigger.
      quit 1
    end
    let tmp = swr - prer
    set respr = "$&tmp"
    let tmp = swf - pref
    set respf = "$&tmp"
    let tmp = decr - $ta + 1e-9
    set lor = "$&tmp"
    let tmp = decf - $ta - 800e-9 + 1e-9
    set lof = "$&tmp"
  else
    let late = (swr - prer) gt ($respr + 5e-9)
    if late
      set lor = $tr
      let tmp = prer - decr
      set lockr = "$&tmp"
    else
      set hir = $tr
    end
    let late = (swf - pref) gt ($respf + 5e-9)
    if late
      set lof = $tf
      let tmp = pref - decf
      set lockf = "$&tmp"
    else
      set hif = $tf
    end
  end
  let pass = $pass + 1
  set pass = "$&pass"
end
let lock_rise_ns = $lockr*1e9
print lock_rise_ns
let lock_fall_ns = $lockf*1e9
print lock_fall_ns

* arrival spans
* The spans are passed in where the trigger under test has no lock of its own,
* so that both trigger variants see the same arrivals.
if $rset > 0
  set wrise = $rset
  set wfall = $fset
else
  set wrise = $lockr
  set wfall = $lockf
end
let window_rise_ns = $wrise*1e9
print window_rise_ns
let window_fall_ns = $wfall*1e9
print window_fall_ns
if $search = 0
  quit
end
let short = ($wrise lt 2e-9) or ($wfall lt 2e-9)
if short
  echo No lock window to sweep the arrivals through.
  quit 1
end
let tmp = 1 + ceil((max($wrise, $wfall) - 1e-9)/$stepmax)
set arrivals = "$&tmp"
if $arrivals > 32
  echo The arrival walk needs $arrivals periods and the trains hold 32.
  quit 1
end
let tmp = ($wrise - 1e-9)/($arrivals - 1)
set steprise = "$&tmp"
let tmp = ($wfall - 1e-9)/($arrivals - 1)
set stepfall = "$&tmp"
let arrivals = $arrivals
print arrivals

* search
* Each trial first times both decisions at its overdrive without bounce. Then
* 5 ns pulses and held steps of every rail kind walk from 1 ns after each
* decision to the end of its span, by at most step_ns a period. A trial stops
* at its first run with an extra or a missed transition. Overdrive passes
* upward and bounce downward. Search 3 is a single trial at od_mv and bounce_mv.
alterparam rvlo=0
alterparam rvhi=0
set wr_singlescale
set phase = 0
set lo = 0
set hi = 0
set trials = 0
set beyond = 0
set done = 0
while $done = 0
  if $search = 3
    set od = $odspec
    set bmv = $bspec
  end
  if $search = 1
    set bmv = $bspec
    if $phase = 0
      set x = $odspec
    end
    if $phase = 1
      set x = 0.1
    end
    if $phase = 2
      let tmp = ($lo + $hi)/2
      set x = "$&tmp"
    end
    set od = $x
  end
  if $search = 2
    set od = $odspec
    if $phase = 0
      set x = $bspec
    end
    if $phase = 1
      set x = 0.6
    end
    if $phase = 2
      let tmp = ($lo + $hi)/2
      set x = "$&tmp"
    end
    set bmv = $x
  end

  * decision times at this overdrive
  let tmp = $vth + $od
  alterparam sqhi=$&tmp
  let tmp = $vth - $od
  alterparam sqlo=$&tmp
  alterparam h=400n
  alterparam bdd1=0
  alterparam bss1=0
  alterparam bdd2=0
  alterparam bss2=0
  destroy all
  reset
  tran 1n 850n 0 1n
  let u = (v(xq.trig)-v(vssa))/(v(vdda)-v(vssa))
  let c = (time gt 50e-9) and (u gt 0.5)
  let decr = vecmin(time + 1 - c) - 50e-9
  let c = (time gt 450e-9) and (u lt 0.5)
  let decf = vecmin(time + 1 - c) - 450e-9
  let stuck = (decr gt 0.3) or (decf gt 0.3)
  set extra = 0
  set missed = 0
  if stuck
    set missed = 1
  else
    set decr = "$&decr"
    set decf = "$&decf"
    let tmp = max($decr, $decf) + max($wrise, $wfall) + 50e-9
    set hh = "$&tmp"
    alterparam h=$hh
    let tmp = 50e-9 + $decr + 1e-9
    set onrise = "$&tmp"
    let tmp = 50e-9 + $hh + $decf + 1e-9
    set onfall = "$&tmp"
    let tmp = 2*$hh + $steprise
    set prise = "$&tmp"
    let tmp = 2*$hh + $stepfall
    set pfall = "$&tmp"

    * runs: pulses at both polarities, held steps from the rising and from the falling decision
    set run = 0
    while $run < 18
      let kind = $run - 6*floor($run/6)
      let shape = floor($run/6)
      let dd = $bmv*((kind eq 0) + (kind eq 2) - (kind eq 1) - (kind eq 3))
      let ss = $bmv*((kind eq 0) + (kind eq 4) - (kind eq 1) - (kind eq 5))
      if shape eq 0
        alterparam on1=$onrise
        alterparam onp1=$prise
        let tmp = $onrise + 5e-9
        alterparam off1=$&tmp
        alterparam offp1=$prise
        alterparam on2=$onfall
        alterparam onp2=$pfall
        let tmp = $onfall + 5e-9
        alterparam off2=$&tmp
        alterparam offp2=$pfall
        alterparam bdd2=$&dd
        alterparam bss2=$&ss
        let stop = 50e-9 + 2*$arrivals*$hh - 1e-9
      end
      if shape eq 1
        alterparam on1=$onrise
        alterparam onp1=$prise
        alterparam off1=$onfall
        alterparam offp1=$pfall
        alterparam bdd2=0
        alterparam bss2=0
        let stop = 50e-9 + 2*$arrivals*$hh - 1e-9
      end
      if shape eq 2
        alterparam on1=$onfall
        alterparam onp1=$pfall
        let tmp = $onrise + 2*$hh
        alterparam off1=$&tmp
        alterparam offp1=$prise
        alterparam bdd2=0
        alterparam bss2=0
        let stop = 50e-9 + (2*$arrivals + 1)*$hh - 1e-9
      end
      alterparam bdd1=$&dd
      alterparam bss1=$&ss
      set stop = "$&stop"
      destroy all
      reset
      tran 1n $stop 0 1n
      let tag = time*0 + $run
      let vds_tail = v(xq.x1.tail) - v(vssa)
      let vds_pair = v(xq.x1.mir) - v(xq.x1.tail)
      wrdata bounce.txt tag v(dif) v(vdda) v(vssa) v(xq.trig) vds_tail vds_pair
      * The count comes back through a shell substitution, because the control
      * language cannot read a file.
      set counts = ( `SIGNOFF_DIR=. python3 $ROOT/benches/bounce_count.py` )
      if $#counts < 6
        echo The transition count of run $run failed.
        quit 1
      end
      strcmp first $counts[1] extra_transitions
      strcmp second $counts[4] missed_transitions
      if $first ne 0
        echo The transition count of run $run printed $counts[1] first.
        quit 1
      end
      if $second ne 0
        echo The transition count of run $run printed $counts[4] fourth.
        quit 1
      end
      set extra = $counts[3]
      set missed = $counts[6]
      let bad = $extra + $missed
      if bad gt 0
        break
      end
      let run = $run + 1
      set run = "$&run"
    end
  end
  let tmp = $trials + 1
  set trials = "$&tmp"
  let tmp = $od*1e3
  set odmv = "$&tmp"
  let tmp = $bmv*1e3
  set bmvmv = "$&tmp"
  let bad = $extra + $missed
  if bad gt 0
    echo trial $trials: overdrive $odmv mV, bounce $bmvmv mV, fails in run $run with $extra extra and $missed missed
  else
    echo trial $trials: overdrive $odmv mV, bounce $bmvmv mV, passes
  end

  * bounds
  let ok = bad eq 0
  if $search = 3
    set done = 1
    let more = 0
  end
  if $search = 1
    if $phase = 0
      if ok
        set lo = 0
        set hi = $x
        set phase = 2
      else
        set phase = 1
      end
    else
      if $phase = 1
        if ok
          set lo = $odspec
          set hi = $x
          set phase = 2
        else
          set beyond = 1
          set done = 1
        end
      else
        if ok
          set hi = $x
        else
          set lo = $x
        end
      end
    end
    let more = ($hi - $lo) gt 1e-3
  end
  if $search = 2
    if $phase = 0
      if ok
        set phase = 1
      else
        set lo = 0
        set hi = $x
        set phase = 2
      end
    else
      if $phase = 1
        if ok
          set beyond = 1
          set done = 1
        else
          set lo = $bspec
          set hi = $x
          set phase = 2
        end
      else
        if ok
          set lo = $x
        else
          set hi = $x
        end
      end
    end
    let more = ($hi - $lo) gt 10e-3
  end
  if $phase = 2
    if more eq 0
      set done = 1
    end
  end
end

* results
let trials = $trials
print trials
if $search = 3
  let check_extra = $extra
  print check_extra
  let check_missed = $missed
  print check_missed
end
if $search = 1
  if $beyond
    let least_overdrive_beyond_mv = 100
    print least_overdrive_beyond_mv
  else
    let least_overdrive_mv = $hi*1e3
    print least_overdrive_mv
    let least_overdrive_step_mv = ($hi - $lo)*1e3
    print least_overdrive_step_mv
  end
end
if $search = 2
  if $beyond
    let largest_bounce_beyond_mv = 600
    print largest_bounce_beyond_mv
  else
    let largest_bounce_mv = $lo*1e3
    print largest_bounce_mv
    let largest_bounce_step_mv = ($hi - $lo)*1e3
    print largest_bounce_step_mv
  end
end
.endc
.end
