hackle scan: a channel change mid-conversion, whole macro with the sequencer
.include $ROOT/ip/hackle_quant.spice
.include $ROOT/ip/hackle_core.spice
.include $ROOT/ip/hackle.spice
.csparam vdd={vdd}
.csparam vddd={vddd}

* Wake on channel 0 at -0.5 of full scale, then SEL moves to channel 1 at +0.5
* in the middle of a clock period, 2.9 us after VALID, while the first word's
* bits are being summed. channel_change_us runs
* from the SEL edge to the new VALID, and channel_change_fs is the error of the
* triangular mean of the 128 bits after it (tools/mean_code.py).
.param period=390.625n
.param t_ramp=2u
.param t_edge=3u
.param t_release={t_edge+1n}
.param t_change={t_edge+57.5*period}
.csparam period={period}
.csparam t_change={t_change}

* supplies ramped with PD high
vdda_src vdda_b 0 pwl(0 0 {t_ramp} {vdd})
rvdda vdda_b vdda 1
cvdda vdda 0 1n
rvssa vssa 0 1
vddd_src vddd_b 0 pwl(0 0 {t_ramp} {vddd})
rvddd vddd_b vddd 1
rvssd vssd 0 1

* references through their source impedances
vrefp_src vrefp_b 0 1.30
rrefp vrefp_b vrefp 50
crefp vrefp 0 100p
vrefn_src vrefn_b 0 0.50
rrefn vrefn_b vrefn 50
crefn vrefn 0 100p
vcm_src vcm_b 0 0.90
rcm vcm_b vcm 50
ccm vcm 0 100p

* channels through the source impedances of convert: 0 at -0.5, 1 at +0.5,
* 2 at -0.5
vin0p_src vin0p_b 0 0.70
rin0p vin0p_b vin0p 1k
cin0p vin0p 0 5p
vin0n_src vin0n_b 0 1.10
rin0n vin0n_b vin0n 1k
cin0n vin0n 0 5p
vin1p_src vin1p_b 0 1.10
rin1p vin1p_b vin1p 1k
cin1p vin1p 0 5p
vin1n_src vin1n_b 0 0.70
rin1n vin1n_b vin1n 1k
cin1n vin1n 0 5p
vin2p_src vin2p_b 0 0.70
rin2p vin2p_b vin2p 1k
cin2p vin2p 0 5p
vin2n_src vin2n_b 0 1.10
rin2n vin2n_b vin2n 1k
cin2n vin2n 0 5p

* clock with a rising edge at t_edge, PD released 1 ns after it
vclk_src clk_b 0 pulse(0 {vddd} {t_edge - 7*period - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clk_b clk 1k
vpd_src pd_b 0 pwl(0 0 {t_ramp} {vddd} {t_release} {vddd} {t_release + 1n} 0)
rpd pd_b pd 1k

* SEL from 0 to 1 at t_change, with a 1 ns edge
vsel1_src sel1_b 0 0
rsel1 sel1_b sel1 1k
vsel0_src sel0_b 0 pwl(0 0 {t_change} 0 {t_change + 1n} {vddd})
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

.save v(data) v(valid) v(xdut.mux_sel1) v(xdut.int_rst) v(pd)
+ v(xdut.xcore.xquant.trig) v(xdut.xcore.xquant.x2.lock)
* as convert: the analog truncation-error tolerance for the bridges, KLU,
* device bypass, and ngspice's own relative tolerance
.option xtrtol=7 klu bypass=1

.control
tran 5n 96u
wrdata lock.txt v(pd) v(xdut.xcore.xquant.trig) v(xdut.xcore.xquant.x2.lock)

* the old VALID, its fall at the change and the new VALID
meas tran t_valid when v(valid)={vdd/2} rise=1
meas tran t_drop when v(valid)={vdd/2} fall=1
meas tran t_valid2 when v(valid)={vdd/2} rise=2
meas tran t_sel when v(xdut.mux_sel1)={vddd/2} rise=1
let change_us = (t_valid2 - t_change)*1e6
let drop_ns = (t_drop - t_change)*1e9
let sel_us = (t_sel - t_change)*1e6
let sel_vs_valid_us = (t_valid2 - t_sel)*1e6
echo "channel_change_us = $&change_us"
echo "valid_drop_ns = $&drop_ns"
echo "mux_sel_us = $&sel_us"
echo "mux_sel_to_valid_us = $&sel_vs_valid_us"
* the multiplexer must move inside the integrators' reset
meas tran rst_at_sel find v(xdut.int_rst) at=t_sel
echo "int_rst_at_sel_v = $&rst_at_sel"

* 128 bits after the new VALID, read 5 ns before each rising clock edge
let bits = vector(128)
let k = 0
while k < 128
  let t_bit = t_valid2 + (k + 1)*period - 5n
  meas tran bit find v(data) at=$&t_bit
  let bits[k] = bit gt vdd/2
  let k = k + 1
end
echo "# hackle scan bitstream, 128 bits after the new VALID on channel 1" > bits.txt
echo "# vin_fs 0.5" >> bits.txt
echo $&bits >> bits.txt
.endc
.end
