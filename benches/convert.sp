hackle convert: power-up, wake-up and a DC conversion on transistors
.include $ROOT/ip/hackle_quant.spice
.include $ROOT/ip/hackle_core.spice
.include $ROOT/ip/hackle.spice
.csparam vin_fs={vin_fs}
.csparam vdd={vdd}
.csparam vddd={vddd}

.param period=390.625n
.param t_ramp=2u
.param t_edge=3u
.param t_release={t_edge+1n}
.csparam period={period}
.csparam t_release={t_release}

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
* Channels through their own source impedances. The converted channel follows
* the input, so the rows' inputs convert on every channel: -0.5 on channel 0,
* 0 on channel 3 (the zero channel, both sides at VCM inside the macro), +0.5 on
* channel 1, and +0.25 (function, wakeup, active_power, word rows) on channel 2,
* away from the sequencer's reset value. The other channels sit at the opposite
* level, or at +0.5 beside channel 3.
.param ch={vin_fs < -0.25 ? 0 : vin_fs > 0.375 ? 1 : vin_fs > 0.125 ? 2 : 3}
.param vin_other={vin_fs == 0 ? 0.5 : 0 - vin_fs}
.param vin0_fs={ch == 0 ? vin_fs : vin_other}
.param vin1_fs={ch == 1 ? vin_fs : vin_other}
.param vin2_fs={ch == 2 ? vin_fs : vin_other}
.csparam ch={ch}
vin0p_src vin0p_b 0 {0.90 + 0.4*vin0_fs}
rin0p vin0p_b vin0p 1k
cin0p vin0p 0 5p
vin0n_src vin0n_b 0 {0.90 - 0.4*vin0_fs}
rin0n vin0n_b vin0n 1k
cin0n vin0n 0 5p
vin1p_src vin1p_b 0 {0.90 + 0.4*vin1_fs}
rin1p vin1p_b vin1p 1k
cin1p vin1p 0 5p
vin1n_src vin1n_b 0 {0.90 - 0.4*vin1_fs}
rin1n vin1n_b vin1n 1k
cin1n vin1n 0 5p
vin2p_src vin2p_b 0 {0.90 + 0.4*vin2_fs}
rin2p vin2p_b vin2p 1k
cin2p vin2p 0 5p
vin2n_src vin2n_b 0 {0.90 - 0.4*vin2_fs}
rin2n vin2n_b vin2n 1k
cin2n vin2n 0 5p

* clock with a rising edge at t_edge, PD released 1 ns after it
vclk_src clk_b 0 pulse(0 {vddd} {t_edge - 7*period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_b clk 1k
vpd_src pd_b 0 pwl(0 0 {t_ramp} {vddd} {t_release} {vddd} {t_release + 1n} 0)
rpd pd_b pd 1k

* SEL set to the channel through power-down
.param sel1_on={ch >= 2 ? 1 : 0}
.param sel0_on={ch == 1 || ch == 3 ? 1 : 0}
vsel1_src sel1_b 0 pwl(0 0 {t_ramp} {vddd*sel1_on})
rsel1 sel1_b sel1 1k
vsel0_src sel0_b 0 pwl(0 0 {t_ramp} {vddd*sel0_on})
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

.save v(data) v(valid) v(clk) i(vdda_src) v(xdut.int_rst) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
+ v(pd) v(xdut.bias_en)
+ v(xdut.xcore.v2p) v(xdut.xcore.v2n)
+ v(word_valid) v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8)
+ v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0) v(ch1) v(ch0) v(ovr)
+ v(xdut.xcore.xquant.trig) v(xdut.xcore.xquant.x2.lock)
* XSPICE bridges cut the truncation-error tolerance to 1, which more than
* doubles the run time; the analog default of 7 gave the same wake-up time
* and power to four digits at tt. KLU takes a further 25% off against Sparse.
* Device bypass skips a device whose terminal voltages moved by less than the
* tolerances since its last evaluation (the multiplexer's unselected channels
* hold still): 14% less CPU at ss_cold, +0.25, the same power to 0.05% and
* wake-up time to the printed digit, and a mean one step apart (doc/notes.md).
* The relative tolerance stays at ngspice's 1e-3: 1.5e-3 and 2e-3 took 14 to
* 26% of the Newton iterations off, but took more trigger decisions inside a
* lock window (tools/lock_count.py) and moved ff_hot means by up to 0.007 of
* full scale against a 1e-4 reference (doc/notes.md, Run times).
.option xtrtol=7 klu bypass=1

* The run at tt and +0.25 of full scale, which the function_tt row reads, goes
* on to the decimator's first word, 3R = 384 clocks after VALID at 172.53 us,
* read 100 ns later. The other runs end 67 ns after their 128th bit is read.
* Wake-up is always 50 clocks, so either end leaves room, and a run whose
* last read falls past its end fails on that measure.
.control
let word_run = (vin_fs = 0.25) & (vdd = 1.8)
if word_run
  tran 5n 173u
else
  tran 5n 72.6u
end

* trigger and lock, for decisions taken inside a lock window
wrdata lock.txt v(pd) v(xdut.xcore.xquant.trig) v(xdut.xcore.xquant.x2.lock)

echo "channel = $&ch"

* wake-up
meas tran t_valid when v(valid)={vdd/2} rise=1
meas tran t_reset when v(xdut.int_rst)={vdd/2} fall=1
let wake = (t_valid - t_release)*1e6
echo "wake_us = $&wake"

* outputs in power-down, just before release
let t_pd = t_release - 10n
meas tran data_pd find v(data) at=$&t_pd
meas tran valid_pd find v(valid) at=$&t_pd
echo "data_pd_v = $&data_pd"
echo "valid_pd_v = $&valid_pd"

* integrators at reset release
* Read 5 ns before int_rst falls, at the end of the last reset ph2 and clear of the
* ph1 switch edges.
let v1 = v(xdut.xcore.v1p) - v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)
let t_read = t_reset - 5n
meas tran v1_rst find v1 at=t_read
meas tran v2_rst find v2 at=t_read
let v1_fs = v1_rst/0.8
let v2_fs = v2_rst/0.8
echo "v1_reset_fs = $&v1_fs"
echo "v2_reset_fs = $&v2_fs"

* power while converting
let t_end = t_valid + 128*period
meas tran i_avg avg i(vdda_src) from=t_valid to=t_end
let power = -i_avg*vdd*1e3
echo "power_mw = $&power"

* bits and integrator swing, read 5 ns before each rising clock edge
* The outputs are read settled, at the end of ph2, because the switch edges put
* spikes on them that say nothing about the loop's range.
let bits = vector(128)
let v1_peak = 0
let v2_peak = 0
let k = 0
while k < 128
  let t_bit = t_valid + (k + 1)*period - 5n
  meas tran bit find v(data) at=$&t_bit
  meas tran v1_now find v1 at=$&t_bit
  meas tran v2_now find v2 at=$&t_bit
  let bits[k] = bit gt vdd/2
  let v1_peak = max(v1_peak, abs(v1_now)/0.8)
  let v2_peak = max(v2_peak, abs(v2_now)/0.8)
  let k = k + 1
end
echo "v1_peak_fs = $&v1_peak"
echo "v2_peak_fs = $&v2_peak"
echo "# hackle convert bitstream, 128 bits after VALID" > bits.txt
echo "# vin_fs $&vin_fs" >> bits.txt
echo $&bits >> bits.txt

* the first word; the measure fails, and the run with it, when no word came
if word_run
meas tran t_word when v(word_valid)={vdd/2} rise=1
let word_us = (t_word - t_release)*1e6
echo "word_us = $&word_us"

* WORD read 100 ns after the strobe, two's complement
let t_read = t_word + 100n
meas tran level0 find v(word0) at=$&t_read
meas tran level1 find v(word1) at=$&t_read
meas tran level2 find v(word2) at=$&t_read
meas tran level3 find v(word3) at=$&t_read
meas tran level4 find v(word4) at=$&t_read
meas tran level5 find v(word5) at=$&t_read
meas tran level6 find v(word6) at=$&t_read
meas tran level7 find v(word7) at=$&t_read
meas tran level8 find v(word8) at=$&t_read
meas tran level9 find v(word9) at=$&t_read
meas tran level10 find v(word10) at=$&t_read
meas tran level11 find v(word11) at=$&t_read
meas tran level12 find v(word12) at=$&t_read
meas tran level13 find v(word13) at=$&t_read
meas tran level14 find v(word14) at=$&t_read
meas tran level15 find v(word15) at=$&t_read
let code = 1*(level0 gt vddd/2) + 2*(level1 gt vddd/2) + 4*(level2 gt vddd/2) + 8*(level3 gt vddd/2) + 16*(level4 gt vddd/2)
let code = code + 32*(level5 gt vddd/2) + 64*(level6 gt vddd/2) + 128*(level7 gt vddd/2) + 256*(level8 gt vddd/2) + 512*(level9 gt vddd/2)
let code = code + 1024*(level10 gt vddd/2) + 2048*(level11 gt vddd/2) + 4096*(level12 gt vddd/2) + 8192*(level13 gt vddd/2) + 16384*(level14 gt vddd/2)
let code = code - 32768*(level15 gt vddd/2)
meas tran ch1_level find v(ch1) at=$&t_read
meas tran ch0_level find v(ch0) at=$&t_read
meas tran ovr_level find v(ovr) at=$&t_read
let channel = 2*(ch1_level gt vddd/2) + (ch0_level gt vddd/2)
let flag = ovr_level gt vddd/2
let word_fs = code/32768
let word_err = word_fs - vin_fs
echo "word_code = $&code"
echo "word_fs = $&word_fs"
echo "word_err_fs = $&word_err"
echo "word_ch = $&channel"
echo "word_ovr = $&flag"

* The decimator integrates the bit on each rising edge after VALID, so the
* bits are read 5 ns before those edges, from the DATA pin.
let count = 384
let record = vector(count)
let k = 0
while k < count
  let t_bit = t_valid + (k + 1)*period - 5n
  meas tran word_bit find v(data) at=$&t_bit
  let record[k] = word_bit gt vdd/2
  let k = k + 1
end
echo "# hackle convert: bits after VALID up to the first word" > word_bits.txt
echo "# osr 128" >> word_bits.txt
echo "# word $&code" >> word_bits.txt
echo "# samples $&count" >> word_bits.txt
echo $&record >> word_bits.txt
else
  echo "# hackle convert: the run ends before the first word" > word_bits.txt
  echo "# word none" >> word_bits.txt
end

* wake-up trace for the datasheet, at the function rows' input
if vin_fs = 0.25
  linearize v(pd) v(xdut.bias_en) v(xdut.int_rst) v(valid) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
  wrdata wakeup.txt v(pd) v(xdut.bias_en) v(xdut.int_rst) v(valid) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
end
.endc
.end
