int1 supply coupling while integrating, for the model

.param tclk=390.625n
.param thalf=195.3125n
* vstep, the supply step of this run, comes from model/characterise.py

* At the default reltol the charge on the floating virtual grounds and CMFB
* capacitors wanders by a few mV between the runs, which hides int1's drift of a
* few uV a clock.
.option reltol=1e-4

* supplies and references
* One VDDA feeds the bias, int1, the phases and the bit, as in the product. It
* steps in ph1 of clock 28, once the virtual grounds are within 40 mV of VREFP,
* by -25 mV in one run and +25 mV in the other. The coupling bends with the
* supply at ss_cold, so the runs straddle the corner's own supply.
vdda vdda 0 pwl(0 {vdd} {28*tclk+100n} {vdd} {28*tclk+101n} {vdd+vstep})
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
xbias vdda 0 en pd pdb ib1 ib2 ibq hackle_bias
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two-phase clock of model_step.sp at VDDA, as hackle_clkgen drives it
vph1u ph1_u 0 pwl(0 0 2n 0 3n 1 {thalf-2n} 1 {thalf-1n} 0 {tclk} 0) r=0
bph1 ph1_s 0 v = v(ph1_u)*v(vdda)
rph1 ph1_s ph1 1k
vph1bu ph1b_u 0 pwl(0 1 2n 1 3n 0 {thalf-2n} 0 {thalf-1n} 1 {tclk} 1) r=0
bph1b ph1b_s 0 v = v(ph1b_u)*v(vdda)
rph1b ph1b_s ph1b 1k
vph1eu ph1e_u 0 pwl(0 0 2n 0 3n 1 {thalf-3.5n} 1 {thalf-2.5n} 0 {tclk} 0) r=0
bph1e ph1e_s 0 v = v(ph1e_u)*v(vdda)
rph1e ph1e_s ph1e 1k
vph1ebu ph1eb_u 0 pwl(0 1 2n 1 3n 0 {thalf-3.5n} 0 {thalf-2.5n} 1 {tclk} 1) r=0
bph1eb ph1eb_s 0 v = v(ph1eb_u)*v(vdda)
rph1eb ph1eb_s ph1eb 1k
vph2u ph2_u 0 pwl(0 0 {thalf+2n} 0 {thalf+3n} 1 {tclk-2n} 1 {tclk-1n} 0 {tclk} 0) r=0
bph2 ph2_s 0 v = v(ph2_u)*v(vdda)
rph2 ph2_s ph2 1k
vph2bu ph2b_u 0 pwl(0 1 {thalf+2n} 1 {thalf+3n} 0 {tclk-2n} 0 {tclk-1n} 1 {tclk} 1) r=0
bph2b ph2b_s 0 v = v(ph2b_u)*v(vdda)
rph2b ph2b_s ph2b 1k
vph2eu ph2e_u 0 pwl(0 0 {thalf+2n} 0 {thalf+3n} 1 {tclk-3.5n} 1 {tclk-2.5n} 0 {tclk} 0) r=0
bph2e ph2e_s 0 v = v(ph2e_u)*v(vdda)
rph2e ph2e_s ph2e 1k
vph2ebu ph2eb_u 0 pwl(0 1 {thalf+2n} 1 {thalf+3n} 0 {tclk-3.5n} 0 {tclk-2.5n} 1 {tclk} 1) r=0
bph2eb ph2eb_s 0 v = v(ph2eb_u)*v(vdda)
rph2eb ph2eb_s ph2eb 1k

* bit alternating from clock to clock, at VDDA as the quantizer's DFF drives it
vdu d_u 0 pulse(0 1 {tclk+thalf-0.5n} 1n 1n {tclk-1n} {2*tclk})
bd d_s 0 v = v(d_u)*v(vdda)
rd d_s d 1k
vdbu db_u 0 pulse(1 0 {tclk+thalf-0.5n} 1n 1n {tclk-1n} {2*tclk})
bdb db_s 0 v = v(db_u)*v(vdda)
rdb db_s db 1k

* reset for the 16 clocks of the sequencer
vrst rst_s 0 pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
rrst rst_s rst 1k

* int1 after the bias, in model_offset.sp's order, so that it draws the same devices,
* with int2 as its load and the preamplifier as int2's
x1 vdda 0 inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o1p o1n o1p o1n vx1p vx1n cmc1 ib1 hackle_int1
x2 vdda 0 o1p o1n refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst o2p o2n o2p o2n vx2p vx2n cmc2 ib2 hackle_int2
cw_qp o2p 0 30f $ estimated preamplifier input
cw_qn o2n 0 30f $ estimated preamplifier input

.control
save o1p o1n

* One run a deck, with VDDA stepped by vstep (-25 mV and +25 mV, one deck each,
* from model/characterise.py, which runs the two at once and fits the drift to
* the difference of their reads), and int1 read at the end of ph2 of clocks 42
* to 53. Both decks draw the same int1, from the same seed in the same order.
* A 2 ns step limit reads up to 10% high against 1 ns (ff_hot), and saves a
* third of the run time.
tran 2n 21.15u
let v1 = v(o1p) - v(o1n)
set numdgt=17
let k = 0
while k < 12
  let t = (43 + k)*390.625e-9 - 5e-9
  meas tran v1_end find v1 at=$&t
  let read_now = v1_end
  print read_now
  let k = k + 1
end
.endc
.end
