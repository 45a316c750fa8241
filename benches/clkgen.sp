hackle_clkgen phases, edges and supply current

* 2.56 MHz clock, clk_en released at 1.25 us while clk is high
vsup vdda 0 {vdd}
vgnd vssa 0 0
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 194.3125n 390.625n)
rclk clks clk 1k
ven ens 0 pwl(0 0 1.25u 0 1.251u {vdd})
ren ens clk_en 1k

x1 vdda vssa clk clk_en ph1 ph1b ph1eb ph2 ph2b ph2eb hackle_clkgen

* switch gates and wiring, estimated
cl1 ph1 0 1p
cl2 ph1b 0 1p
cl3 ph1eb 0 1p
cl4 ph2 0 1p
cl5 ph2b 0 1p
cl6 ph2eb 0 1p

* A 50 ps step stalls at the clk_en edge when it arrives while clk is high, so 0.1 ns is used.
.tran 0.1n 4u
.save v(ph1) v(ph1b) v(ph1eb) v(ph2) v(ph2b) v(ph2eb) i(vsup) v(vdda)

.control
run

let vh = 0.5 * v(vdda)[0]
let vlo = 0.1 * v(vdda)[0]
let vhi = 0.9 * v(vdda)[0]

* gaps and early phases, two clocks after the first ph1
meas tran gap12 trig v(ph1) val=$&vh fall=1 td=2.3u targ v(ph2) val=$&vh rise=1 td=2.3u
meas tran gap21 trig v(ph2) val=$&vh fall=1 td=2.3u targ v(ph1) val=$&vh rise=1 td=2.3u
meas tran t1e trig v(ph1eb) val=$&vh rise=1 td=2.3u targ v(ph1) val=$&vh fall=1 td=2.3u
meas tran t2e trig v(ph2eb) val=$&vh rise=1 td=2.3u targ v(ph2) val=$&vh fall=1 td=2.3u

* 10-90% edges of every output
meas tran r1 trig v(ph1) val=$&vlo rise=1 td=2.3u targ v(ph1) val=$&vhi rise=1 td=2.3u
meas tran f1 trig v(ph1) val=$&vhi fall=1 td=2.3u targ v(ph1) val=$&vlo fall=1 td=2.3u
meas tran r1b trig v(ph1b) val=$&vlo rise=1 td=2.3u targ v(ph1b) val=$&vhi rise=1 td=2.3u
meas tran f1b trig v(ph1b) val=$&vhi fall=1 td=2.3u targ v(ph1b) val=$&vlo fall=1 td=2.3u
meas tran r1eb trig v(ph1eb) val=$&vlo rise=1 td=2.3u targ v(ph1eb) val=$&vhi rise=1 td=2.3u
meas tran f1eb trig v(ph1eb) val=$&vhi fall=1 td=2.3u targ v(ph1eb) val=$&vlo fall=1 td=2.3u
meas tran r2 trig v(ph2) val=$&vlo rise=1 td=2.3u targ v(ph2) val=$&vhi rise=1 td=2.3u
meas tran f2 trig v(ph2) val=$&vhi fall=1 td=2.3u targ v(ph2) val=$&vlo fall=1 td=2.3u
meas tran r2b trig v(ph2b) val=$&vlo rise=1 td=2.3u targ v(ph2b) val=$&vhi rise=1 td=2.3u
meas tran f2b trig v(ph2b) val=$&vhi fall=1 td=2.3u targ v(ph2b) val=$&vlo fall=1 td=2.3u
meas tran r2eb trig v(ph2eb) val=$&vlo rise=1 td=2.3u targ v(ph2eb) val=$&vhi rise=1 td=2.3u
meas tran f2eb trig v(ph2eb) val=$&vhi fall=1 td=2.3u targ v(ph2eb) val=$&vlo fall=1 td=2.3u

* supply current over whole clocks, running and in power-down
meas tran irun avg i(vsup) from=2.3u to=3.8625u
meas tran ipd avg i(vsup) from=0.390625u to=1.171875u
meas tran pd1 max v(ph1) from=0.390625u to=1.171875u
meas tran pd2 max v(ph2) from=0.390625u to=1.171875u
meas tran pd1b min v(ph1b) from=0.390625u to=1.171875u
meas tran pd1eb min v(ph1eb) from=0.390625u to=1.171875u
meas tran pd2b min v(ph2b) from=0.390625u to=1.171875u
meas tran pd2eb min v(ph2eb) from=0.390625u to=1.171875u

let edges = vector(12)
let edges[0] = r1
let edges[1] = f1
let edges[2] = r1b
let edges[3] = f1b
let edges[4] = r1eb
let edges[5] = f1eb
let edges[6] = r2
let edges[7] = f2
let edges[8] = r2b
let edges[9] = f2b
let edges[10] = r2eb
let edges[11] = f2eb

let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let early1_ns = t1e * 1e9
let early2_ns = t2e * 1e9
let edge_ns = vecmax(edges) * 1e9
let ivdd_ua = -irun * 1e6
let ivdd_pd_ua = -ipd * 1e6
let pd_high = vector(2)
let pd_high[0] = pd1
let pd_high[1] = pd2
let pd_low = vector(4)
let pd_low[0] = pd1b
let pd_low[1] = pd1eb
let pd_low[2] = pd2b
let pd_low[3] = pd2eb
let pd_ph_max_v = vecmax(pd_high)
let pd_phb_min_v = vecmin(pd_low)
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "early1_ns = $&early1_ns"
echo "early2_ns = $&early2_ns"
echo "edge_ns = $&edge_ns"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_pd_ua = $&ivdd_pd_ua"
echo "pd_ph_max_v = $&pd_ph_max_v"
echo "pd_phb_min_v = $&pd_phb_min_v"
.endc

.end
