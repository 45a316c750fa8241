int1 noise in the ph2 and ph1 states, for the model's estimate
.include $ROOT/ip/hackle_bias.spice
.include $ROOT/ip/hackle_int2.spice

.param hold=0

* supplies and references
vdd1 vdda1 0 {vdd}
vdd2 vdda2 0 {vdd}
vrefp refp_s 0 1.3
rrefp refp_s refp 100
vrefn refn_s 0 0.5
rrefn refn_s refn 100
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 100
vinp inp_s 0 dc 0.9 ac 1
rinp inp_s inp 1k
vinn inn_s 0 0.9
rinn inn_s inn 1k

* bias, with a diode for the quantizer's input
ven en_s 0 {vdd}
ren en_s en 1k
xbias vdda1 0 en pd pdb ib1 ib2 ibq hackle_bias
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases held at DC, hold=0 for ph2, hold=1 for ph1
vph1 ph1_s 0 {vdd*hold}
rph1 ph1_s ph1 1k
vph1b ph1b_s 0 {vdd*(1-hold)}
rph1b ph1b_s ph1b 1k
vph1e ph1e_s 0 {vdd*hold}
rph1e ph1e_s ph1e 1k
vph1eb ph1eb_s 0 {vdd*(1-hold)}
rph1eb ph1eb_s ph1eb 1k
vph2 ph2_s 0 {vdd*(1-hold)}
rph2 ph2_s ph2 1k
vph2b ph2b_s 0 {vdd*hold}
rph2b ph2b_s ph2b 1k
vph2e ph2e_s 0 {vdd*(1-hold)}
rph2e ph2e_s ph2e 1k
vph2eb ph2eb_s 0 {vdd*hold}
rph2eb ph2eb_s ph2eb 1k
vd d_s 0 {vdd}
rd d_s d 1k
vdb db_s 0 0
rdb db_s db 1k
vrst rst_s 0 0
rrst rst_s rst 1k

* int1 and its next stage
x1 vdda1 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst oa_p oa_n outp outn vx_p vx_n cmc ib1 hackle_int1
x2 vdda2 0 outp outn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o2p o2n o2p o2n vx2_p vx2_n cmc2 ib2 hackle_int2
cw_qp o2p 0 30f $ estimated preamplifier input
cw_qn o2n 0 30f $ estimated preamplifier input

* loop closed at the break
vb_p outp oa_p 0
vb_n outn oa_n 0

* noiseless DC ties for nodes that only see capacitors in these states
rtvx_p vx_p refp 1g noisy=0
rtvx_n vx_n refp 1g noisy=0
bcm cm_tie 0 v = v(ib1) + 0.5*(v(outp) + v(outn)) - v(vcm)
rtcm cm_tie cmc 1g noisy=0
rt2vx_p vx2_p refp 1g noisy=0
rt2vx_n vx2_n refp 1g noisy=0
bcm2 cm2_tie 0 v = v(ib2) + 0.5*(v(o2p) + v(o2n)) - v(vcm)
rt2cm cm2_tie cmc2 1g noisy=0

* Bootstrap capacitors held at VDDA, as each ph2 leaves them. Without this the
* boosted gate floats in the operating point and the ph1 switch may sit off.
bboost_p boost_p 0 v = v(x1.bx_p) + {vdd}
rboost_p boost_p x1.by_p 1g noisy=0
bboost_n boost_n 0 v = v(x1.bx_n) + {vdd}
rboost_n boost_n x1.by_n 1g noisy=0

* differential voltage across Cs1
bcs cs 0 v = v(x1.tp_p) - v(x1.bp_p) - v(x1.tp_n) + v(x1.bp_n)

.control
* ph2: in-band output noise, referred to the OTA input by beta = Ci1/(Ci1 + Cs1)
noise v(outp, outn) vinp dec 20 40 10k
let flicker_uv = onoise_total*1e6*5/6
echo "flicker_uv = $&flicker_uv"

* ph2: noise on the virtual grounds at the end of the phase
* The charge that Cs1 leaves on Ci1 is Cs1 times this voltage, so it adds to the
* input one to one.
noise v(vx_p, vx_n) vinp dec 10 10k 10g
let transfer_uv = onoise_total*1e6
echo "transfer_uv = $&transfer_uv"

* ph1: noise sampled on Cs1
alterparam hold = 1
reset
noise v(cs) vinp dec 10 10k 10g
let sample_uv = onoise_total*1e6
echo "sample_uv = $&sample_uv"
.endc
.end
