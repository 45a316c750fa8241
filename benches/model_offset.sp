int1 and int2 offsets in reset, for the model

.param tclk=390.625n
.param thalf=195.3125n

* supplies and references
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vrefp refp_s 0 1.3
rrefp refp_s refp 100
vrefn refn_s 0 0.5
rrefn refn_s refn 100
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 100

* zero differential input
vinp inp_s 0 0.9
rinp inp_s inp 1k
vinn inn_s 0 0.9
rinn inn_s inn 1k

* bias, with a diode for the quantizer's input
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdda2 0 en pd pdb ib1 ib2 ibq hackle_bias
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* bit held high, reset held for the 16 clocks of the sequencer
vd d_s 0 {vdd}
rd d_s d 1k
vdb db_s 0 0
rdb db_s db 1k
vrst rst_s 0 {vdd}
rrst rst_s rst 1k

* int1 with int2 as its load, int2 with the preamplifier as its load
x1 vdda1 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o1p o1n o1p o1n vx1p vx1n cmc1 ib1 hackle_int1
x2 vdda2 0 o1p o1n refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o2p o2n o2p o2n vx2p vx2n cmc2 ib2 hackle_int2
cw_qp o2p 0 30f $ estimated preamplifier input
cw_qn o2n 0 30f $ estimated preamplifier input

.control
save o1p o1n o2p o2n
tran 0.5n 6.3u

* Read 5 ns before the end of a reset ph2, which is ahead of the ph2e and ph2
* falling edges, because the switch edges move the outputs by more than the offset.
let v1 = v(o1p) - v(o1n)
let v2 = v(o2p) - v(o2n)
meas tran a1 find v1 at=6.2450e-6
meas tran a2 find v2 at=6.2450e-6
let offset1_mv = 1000*a1
let offset2_mv = 1000*a2
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
.endc
.end
