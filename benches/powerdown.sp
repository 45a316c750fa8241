hackle powerdown: analog supply current with PD high and the clock running
.include $ROOT/ip/hackle_quant.spice
.include $ROOT/ip/hackle_core.spice
.include $ROOT/ip/hackle.spice
.csparam vdd={vdd}
.param period=390.625n
.csparam period={period}

* The ammeter sits after the decoupling so that its charge is not counted.
vdda_src vdda_b 0 pwl(0 0 1u {vdd})
rvdda vdda_b vdda_c 1
cvdda vdda_c 0 1n
vdda_meter vdda_c vdda 0
rvssa vssa 0 1
vddd_src vddd_b 0 pwl(0 0 1u {vddd})
rvddd vddd_b vddd 1
rvssd vssd 0 1

vrefp_src vrefp_b 0 1.30
rrefp vrefp_b vrefp 50
crefp vrefp 0 100p
vrefn_src vrefn_b 0 0.50
rrefn vrefn_b vrefn 50
crefn vrefn 0 100p
vcm_src vcm_b 0 0.90
rcm vcm_b vcm 50
ccm vcm 0 100p
* channels at the ends of the input range, so that the held switches and
* their bootstraps see their largest voltages
vin0p_src vin0p_b 0 1.3
rin0p vin0p_b vin0p 1k
vin0n_src vin0n_b 0 0.5
rin0n vin0n_b vin0n 1k
vin1p_src vin1p_b 0 0.5
rin1p vin1p_b vin1p 1k
vin1n_src vin1n_b 0 1.3
rin1n vin1n_b vin1n 1k
vin2p_src vin2p_b 0 1.0
rin2p vin2p_b vin2p 1k
vin2n_src vin2n_b 0 0.8
rin2n vin2n_b vin2n 1k

* clock keeps running, PD stays high
vclk_src clk_b 0 pulse(0 {vddd} 0.2u 1n 1n {period/2 - 1n} {period})
rclk clk_b clk 1k
vpd_src pd_b 0 pwl(0 0 1u {vddd})
rpd pd_b pd 1k

* channel pins held low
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

.save v(data) v(valid) i(vdda_meter)
.option xtrtol=7
.tran 5n 12u

.control
run
* ten whole clock periods, so that clock feedthrough cancels
let t_from = 0.2u + 20*period
let t_to = 0.2u + 30*period
meas tran i_pd avg i(vdda_meter) from=$&t_from to=$&t_to
meas tran i_pd_peak max i(vdda_meter) from=8u to=12u
let ivdda = i_pd*1e6
let ivdda_peak = i_pd_peak*1e6
echo "ivdda_ua = $&ivdda"
echo "ivdda_peak_ua = $&ivdda_peak"
meas tran data_pd max v(data) from=8u to=12u
meas tran valid_pd max v(valid) from=8u to=12u
.endc
.end
