* hackle_clkgen: clock gating and non-overlapping two-phase clocks

.subckt hackle_clkgen vdda vssa clk clk_en ph1 ph1b ph1eb ph2 ph2b ph2eb

* enable inverter
xce_n ceb clk_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static in operation
xce_p ceb clk_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 for power-down leakage

* enable latch, transparent while clk is low
* Both sides are set through PMOS gated by clk itself, so the latch needs no clock inverter and
* nothing inside it moves while clk runs with clk_en low. Each side has its own stack with the
* clk device next to the output, because a shared stack node joins the two outputs while the data
* and its complement overlap.
xla_p na1 ceb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets en_q, stack overrides the keeper at ss_cold
xlb_p en_q clk na1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked with the set device
xlc_p na2 clk_en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets en_qb, stack overrides the keeper at ss_cold
xld_p en_qb clk na2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked with the set device
xk1_n en_qb en_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the set path at ss_cold
xk1_p en_qb en_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xk2_n en_q en_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, loses to the set path at ss_cold
xk2_p en_q en_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* phase 2 enable latch, transparent while clk is high
* It delays the enable of ph2 by half a period, so the first phase after release is a whole ph1.
xma_n nb1 en_q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets en2_q, stack overrides the keeper
xmb_n en2_qb clk nb1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked with the set device
xmc_n nb2 en_qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets en2_qb, stack overrides the keeper
xmd_n en2_q clk nb2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked with the set device
xk3_n en2_qb en2_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xk3_p en2_qb en2_q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set path
xk4_n en2_q en2_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xk4_p en2_q en2_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the set path
cw_clk clk vssa 5f $ estimated wire load
cw_en_q en_q vssa 3f $ estimated wire load

* clock gate for ph1
xg_n1 gm clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, drives one NOR input
xg_n2 gb en_q gm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair
xg_p1 gb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for leakage
xg_p2 gb en_q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for leakage

* ph1 request, blocked until ph2 has fallen
xr1_p1 r1a ph2_fb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, rises in under 1 ns
xr1_p2 n1 gb r1a vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xr1_n1 n1 ph2_fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum
xr1_n2 n1 gb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum

* ph1 chain
xa11_n p1a1 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1
xa11_p p1a1 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 1
xa12_n p1a2 p1a1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 2, drives a driver and a buffer
xa12_p p1a2 p1a1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 2
xa13_n p1a3 p1a2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffers the slow stage off the driver taper
xa13_p p1a3 p1a2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ buffers the slow stage off the driver taper
xs11_n p1d1 p1a3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the early lead with its capacitor
xs11_p p1d1 p1a3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc1d1 p1d1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, trims the early lead to 1.24 ns at tt
xs12_n p1d2 p1d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the early lead with the predriver gates
xs12_p p1d2 p1d1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xa14_n p1a4 p1d2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xa14_p p1a4 p1d2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ predriver
xa15_n p1a5 p1a4 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xa15_p p1a5 p1a4 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ predriver

* ph1 drivers
* The integrators switch on the inverted early phase alone, so ph1e has no driver.
xd1eb_n ph1eb p1a2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd1eb_p ph1eb p1a2 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss
xd1b_n ph1b p1a4 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd1b_p ph1b p1a4 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss
xd1_n ph1 p1a5 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd1_p ph1 p1a5 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss, off across the rail in power-down

* ph1 feedback delay
xf11_n p1f1 ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the non-overlap gap with its capacitor
xf11_p p1f1 ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc1f1 p1f1 vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 19 fF, sets the gap with the slow inverter
xf12_n ph1_fb p1f1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the non-overlap gap with its capacitor
xf12_p ph1_fb p1f1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc1f2 ph1_fb vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 19 fF, sets the gap with the slow inverter

* ph2 request, clk low and blocked until ph1 has fallen
xr2_p1 r2a en2_qb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triple stack, rises in under 1 ns
xr2_p2 r2b ph1_fb r2a vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triple stack
xr2_p3 n2 clk r2b vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triple stack
xr2_n1 n2 en2_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum
xr2_n2 n2 ph1_fb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum
xr2_n3 n2 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near minimum

* ph2 chain
xa21_n p2a1 n2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1
xa21_p p2a1 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 1
xa22_n p2a2 p2a1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 2, drives a driver and a buffer
xa22_p p2a2 p2a1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 2
xa23_n p2a3 p2a2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffers the slow stage off the driver taper
xa23_p p2a3 p2a2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ buffers the slow stage off the driver taper
xs21_n p2d1 p2a3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the early lead with its capacitor
xs21_p p2d1 p2a3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc2d1 p2d1 vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF, trims the early lead to 1.24 ns at tt
xs22_n p2d2 p2d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the early lead with the predriver gates
xs22_p p2d2 p2d1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xa24_n p2a4 p2d2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xa24_p p2a4 p2d2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ predriver
xa25_n p2a5 p2a4 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
xa25_p p2a5 p2a4 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ predriver

* ph2 drivers, as ph1's
xd2eb_n ph2eb p2a2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd2eb_p ph2eb p2a2 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss
xd2b_n ph2b p2a4 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd2b_p ph2b p2a4 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss
xd2_n ph2 p2a5 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 1 pF in 1 ns at ss
xd2_p ph2 p2a5 vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 pF in 1.5 ns at ss, off across the rail in power-down

* ph2 feedback delay
xf21_n p2f1 ph2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the non-overlap gap with its capacitor
xf21_p p2f1 ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc2f1 p2f1 vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 19 fF, sets the gap with the slow inverter
xf22_n ph2_fb p2f1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, sets the non-overlap gap with its capacitor
xf22_p ph2_fb p2f1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow
xc2f2 ph2_fb vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 19 fF, sets the gap with the slow inverter

.ends hackle_clkgen
