hackle crosstalk: input multiplexer and int1's sampling network, a few clocks

* The multiplexer drives int1 as in the core, through a 0 V ammeter on each
* side. Each channel has the source impedance of convert (1 kOhm, 5 pF), and
* VCM, which channel 3 samples, its 50 Ohm and 100 pF. The sampled value is the
* differential voltage across Cs1, (bp - tp) p less n, read where ph1e starts
* to fall and the top plate opens, so it is the charge the channel delivers
* over Cs1. The bit alternates each clock, so the bottom plates start each
* ph1 from the opposite reference on odd and even clocks.
*
* clock n starts at n*tclk; selections change and inputs step in the middle of
* the ph2 before a clock
*   n  0..5   channel 0 selected, every channel at 0; int1 in reset for n < 4
*   n  6..9   channel 1                   read n = 9, 13, 17 and 21, three
*   n 10..13  channel 2                   clocks after each change: channel-
*   n 14..17  channel 3                   to-channel offset against channel 3
*   n 18..25  channel 0 at 0; channel 1 steps by +0.5 of full scale in the ph2
*             of clock 22: crosstalk from samples 21, 22 to 23, 24. On-resistance
*             at 0.9 V in clock 25.
*   n 26..29  channel 2 at +1.0 (1.3 V and 0.5 V), stepped in the ph2 of clock
*             25: on-resistance at VREFP and VREFN in clock 28.
*
* The on-resistance is that of both switches fully on: 60 ns into ph1, once the
* bottom plates have settled and the bootstraps have boosted, the channel's
* source ramps by 20 mV in 20 ns towards mid-scale, and 12 ns into the ramp the
* voltage from the channel pin to the bottom plate is read over the current into
* int1's input. The source's own 1 kOhm and 5 pF are outside that path.

.param tclk=390.625n
.param thalf=195.3125n
.csparam tclk={tclk}
.csparam thalf={thalf}
.csparam vdd={vdd}

* supplies and references
vdda_src vdda 0 {vdd}
vrefp_src refp_s 0 1.3
rrefp refp_s refp 50
crefp refp 0 100p
vrefn_src refn_s 0 0.5
rrefn refn_s refn 50
crefn refn 0 100p
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 50
ccm vcm 0 100p

* channels; channel 1 steps to +0.5, channel 2 to +1.0 of full scale, and
* channels 0 and 2 ramp by 20 mV for the on-resistance
vin0p_src in0p_s 0 pwl(0 0.9 {25*tclk+60n} 0.9 {25*tclk+80n} 0.92)
rin0p in0p_s vin0p 1k
cin0p vin0p 0 5p
vin0n_src in0n_s 0 pwl(0 0.9 {25*tclk+60n} 0.9 {25*tclk+80n} 0.88)
rin0n in0n_s vin0n 1k
cin0n vin0n 0 5p
vin1p_src in1p_s 0 pwl(0 0.9 {22*tclk+0.75*tclk} 0.9 {22*tclk+0.75*tclk+1n} 1.1)
rin1p in1p_s vin1p 1k
cin1p vin1p 0 5p
vin1n_src in1n_s 0 pwl(0 0.9 {22*tclk+0.75*tclk} 0.9 {22*tclk+0.75*tclk+1n} 0.7)
rin1n in1n_s vin1n 1k
cin1n vin1n 0 5p
vin2p_src in2p_s 0 pwl(0 0.9 {25*tclk+0.75*tclk} 0.9 {25*tclk+0.75*tclk+1n} 1.3 {28*tclk+60n} 1.3 {28*tclk+80n} 1.28)
rin2p in2p_s vin2p 1k
cin2p vin2p 0 5p
vin2n_src in2n_s 0 pwl(0 0.9 {25*tclk+0.75*tclk} 0.9 {25*tclk+0.75*tclk+1n} 0.5 {28*tclk+60n} 0.5 {28*tclk+80n} 0.52)
rin2n in2n_s vin2n 1k
cin2n vin2n 0 5p

* one-hot selection from the sequencer's outputs, 1 kOhm and 1 ns edges
vsel0_src sel0_s 0 pwl(0 {vdd} {6*tclk-0.25*tclk} {vdd} {6*tclk-0.25*tclk+1n} 0
+ {18*tclk-0.25*tclk} 0 {18*tclk-0.25*tclk+1n} {vdd} {26*tclk-0.25*tclk} {vdd} {26*tclk-0.25*tclk+1n} 0)
rsel0 sel0_s sel0 1k
vsel1_src sel1_s 0 pwl(0 0 {6*tclk-0.25*tclk} 0 {6*tclk-0.25*tclk+1n} {vdd}
+ {10*tclk-0.25*tclk} {vdd} {10*tclk-0.25*tclk+1n} 0)
rsel1 sel1_s sel1 1k
vsel2_src sel2_s 0 pwl(0 0 {10*tclk-0.25*tclk} 0 {10*tclk-0.25*tclk+1n} {vdd}
+ {14*tclk-0.25*tclk} {vdd} {14*tclk-0.25*tclk+1n} 0 {26*tclk-0.25*tclk} 0 {26*tclk-0.25*tclk+1n} {vdd})
rsel2 sel2_s sel2 1k
vsel3_src sel3_s 0 pwl(0 0 {14*tclk-0.25*tclk} 0 {14*tclk-0.25*tclk+1n} {vdd}
+ {18*tclk-0.25*tclk} {vdd} {18*tclk-0.25*tclk+1n} 0)
rsel3 sel3_s sel3 1k
vpdb_src pdb 0 {vdd}

* two-phase clock as in int_step: 2 ns gaps, early phases fall 1.5 ns ahead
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

* the bit alternates, high in the ph2 of even clocks; reset for four clocks
vd d_s 0 pulse(0 {vdd} {0.25*tclk} 1n 1n {tclk-1n} {2*tclk})
rd d_s d 1k
vdb db_s 0 pulse({vdd} 0 {0.25*tclk} 1n 1n {tclk-1n} {2*tclk})
rdb db_s db 1k
vrst rst_s 0 pwl(0 {vdd} {4*tclk-0.25*tclk} {vdd} {4*tclk-0.25*tclk+1n} 0)
rrst rst_s rst 1k
* int1's bias pin, the 10 uA that hackle_bias gives it
iib vdda ib 10u

xmux vdda 0 vin0p vin0n vin1p vin1n vin2p vin2n vcm sel3 sel2 sel1 sel0 ph1 pdb mxp mxn hackle_mux
* the core's wire loads between the multiplexer and int1
cw_mxp mxp 0 10f
cw_mxn mxn 0 10f
vsense_p mxp mxp_i 0
vsense_n mxn mxn_i 0
xint1 vdda 0 mxp_i mxn_i refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst
+ o1p o1n o1p o1n vx1p vx1n cmc1 ib hackle_int1
* int2's input load on int1's outputs, estimated
co1p o1p 0 1p
co1n o1n 0 1p

.save v(xint1.bp_p) v(xint1.bp_n) v(xint1.tp_p) v(xint1.tp_n) v(vin0p) v(vin0n) v(vin2p) v(vin2n)
+ i(vsense_p) i(vsense_n) i(vin0p_src) i(vin0n_src) i(vin2p_src) i(vin2n_src)
.option klu
.tran 0.5n {29.6*tclk}

.control
run
let vs = (v(xint1.bp_p) - v(xint1.tp_p)) - (v(xint1.bp_n) - v(xint1.tp_n))

* sampled value of clock n, full scale 0.8 V differential
let fs = vector(30)
let n = 0
while n < 30
  let t_read = n*tclk + thalf - 3.5n
  meas tran s_now find vs at=$&t_read
  let fs[n] = s_now/0.8
  let n = n + 1
end

* channel-to-channel offset, each channel at 0 against channel 3
let s3 = fs[17]
let off0 = fs[21] - s3
let off1 = fs[9] - s3
let off2 = fs[13] - s3
echo "zero_fs = $&s3"
echo "offset0_fs = $&off0"
echo "offset1_fs = $&off1"
echo "offset2_fs = $&off2"

* crosstalk: clocks of the same bit history before and after the step
let x1 = abs(fs[23] - fs[21])
let x2 = abs(fs[24] - fs[22])
let xt = max(x1, x2)
echo "crosstalk_fs = $&xt"
let drift = abs(fs[22] - fs[20])
echo "drift_before_fs = $&drift"

* on-resistance of the multiplexer switch and int1's in series, both fully on:
* the voltage from the channel pin to the bottom plate over the current into
* int1's input, 12 ns into each 20 mV ramp
let dvp0 = v(vin0p) - v(xint1.bp_p)
let dvn0 = v(vin0n) - v(xint1.bp_n)
let dvp2 = v(vin2p) - v(xint1.bp_p)
let dvn2 = v(vin2n) - v(xint1.bp_n)
let t_mid = 25*tclk + 72n
let t_end = 28*tclk + 72n
meas tran dm_p find dvp0 at=$&t_mid
meas tran im_p find i(vsense_p) at=$&t_mid
meas tran dm_n find dvn0 at=$&t_mid
meas tran im_n find i(vsense_n) at=$&t_mid
meas tran dh_p find dvp2 at=$&t_end
meas tran ih_p find i(vsense_p) at=$&t_end
meas tran dl_n find dvn2 at=$&t_end
meas tran il_n find i(vsense_n) at=$&t_end
let ron_mid_p = dm_p/im_p/1000
let ron_mid_n = dm_n/im_n/1000
let ron_hi = dh_p/ih_p/1000
let ron_lo = dl_n/il_n/1000
* a current of the wrong sign, or none, is no on-resistance, and fails the row
if (im_p le 0) | (im_n ge 0) | (ih_p ge 0) | (il_n le 0)
  echo "crosstalk: a switch current has the wrong sign"
  let ron_mid_p = 1e6
end
let ron_mid = max(ron_mid_p, ron_mid_n)
let ron = max(ron_mid, max(ron_hi, ron_lo))
echo "ron_mid_kohm = $&ron_mid"
echo "ron_vrefp_kohm = $&ron_hi"
echo "ron_vrefn_kohm = $&ron_lo"
echo "ron_kohm = $&ron"

* time for the bottom plate to come within 1 mV of the channel pin after it
* left the opposite reference (clock 24 at 0.9 V, clock 28 at 1.3 V; the bit
* was low in the ph2 before each), from the start of the clock
let t24 = 24*tclk
let t28 = 28*tclk
meas tran ts_mid when dvp0=0.001 fall=1 td=$&t24
meas tran ts_hi when dvp2=0.001 fall=1 td=$&t28
let settle_mid = (ts_mid - t24)*1e9
let settle_hi = (ts_hi - t28)*1e9
echo "settle_mid_ns = $&settle_mid"
echo "settle_vrefp_ns = $&settle_hi"

* charge that a channel's source gives in one clock, from the end of one ph2 to
* the next (a source's current is negative while it delivers), and its mean over
* two clocks, one of each bit: channel 0 at 0.9 V (clocks 23, 24) and channel 2
* at 1.3 V and 0.5 V (clocks 26, 27), before the ramps
let t_a = 23*tclk
let t_b = 24*tclk
let t_c = 25*tclk
meas tran q0p_a integ i(vin0p_src) from=$&t_a to=$&t_b
meas tran q0p_b integ i(vin0p_src) from=$&t_b to=$&t_c
meas tran q0n_a integ i(vin0n_src) from=$&t_a to=$&t_b
meas tran q0n_b integ i(vin0n_src) from=$&t_b to=$&t_c
let t_a = 26*tclk
let t_b = 27*tclk
let t_c = 28*tclk
meas tran q2p_a integ i(vin2p_src) from=$&t_a to=$&t_b
meas tran q2p_b integ i(vin2p_src) from=$&t_b to=$&t_c
meas tran q2n_a integ i(vin2n_src) from=$&t_a to=$&t_b
meas tran q2n_b integ i(vin2n_src) from=$&t_b to=$&t_c
let q_mid = max(max(abs(q0p_a), abs(q0p_b)), max(abs(q0n_a), abs(q0n_b)))*1e12
let q_hi = max(abs(q2p_a), abs(q2p_b))*1e12
let q_lo = max(abs(q2n_a), abs(q2n_b))*1e12
let i_mid_p = 0 - (q0p_a + q0p_b)/(2*tclk)*1e6
let i_mid_n = 0 - (q0n_a + q0n_b)/(2*tclk)*1e6
let i_hi = 0 - (q2p_a + q2p_b)/(2*tclk)*1e6
let i_lo = 0 - (q2n_a + q2n_b)/(2*tclk)*1e6
echo "charge_clock_mid_pc = $&q_mid"
echo "charge_clock_vrefp_pc = $&q_hi"
echo "charge_clock_vrefn_pc = $&q_lo"
echo "input_current_mid_p_ua = $&i_mid_p"
echo "input_current_mid_n_ua = $&i_mid_n"
echo "input_current_vrefp_ua = $&i_hi"
echo "input_current_vrefn_ua = $&i_lo"
.endc
.end
