* hackle first integrator
.subckt hackle_int1 vdda vssa inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst oa_p oa_n outp outn vx_p vx_n cmc ibias

* bias
* The NMOS mirrors share the pin diode's 2/5 um fingers, the top PMOS their 2.5/12.5 um
* fingers and the sinks their 6/12.5 um fingers, so that each ratio is a count of fingers.
xmb_in ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10 uA pin diode, also the cmc refresh level
xmbp_n vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 5 uA into the vbp diode
xmbp_p vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=2.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ a tenth of a top at 5 uA
xmbn_p vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12.5 l=2.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 2.5 uA into the vbn diode
xmbn_n vbnx vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12.5 l=6 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ a tenth of a sink at 2.5 uA
xmbnx vbn vbnc vbnx vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ holds the vbn diode at the sinks' drain voltage; without it the sinks ran 2.8% low
xmbpc_n vbpc ibias vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA
xmbpc_p vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=4 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ weak diode leaves 0.23 V on the tops at ss_cold
xmbnc_p vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=12.5 l=2.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 2.5 uA from vbp
xmbnc_n vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.62 l=3 nf=1 ad=0.18 as=0.18 pd=1.82 ps=1.82 $ weak diode leaves 0.15 V on the sinks at ss_cold

* folded cascode
* Half the tail sits on cmc, so the CMFB has the gm of a 25 uA device and adds no
* differential noise. The sinks and tops are long for 1/f noise and sit on fixed bias.
xmtail tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 25 uA fixed half of the tail
xmtcm tail cmc vssa vssa sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 25 uA at cmc = ibias, the CMFB half of the tail
xmin_p fold_p vx_p tail vssa sky130_fd_pr__nfet_01v8 w=250 l=2 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38 $ 500 um2 for 1/f, weak inversion at 25 uA
xmin_n fold_n vx_n tail vssa sky130_fd_pr__nfet_01v8 w=250 l=2 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38 $ 500 um2 for 1/f, weak inversion at 25 uA
xmtop_p fold_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=250 l=2.5 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38 $ 50 uA, pair current plus 25 uA; long for 1/f
xmtop_n fold_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=250 l=2.5 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38 $ 50 uA, pair current plus 25 uA; long for 1/f
xmpc_p oa_p vbpc fold_p vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 $ 25 uA, short for a high fold pole
xmpc_n oa_n vbpc fold_n vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 $ 25 uA, short for a high fold pole
xmnc_p oa_p vbnc sink_p vssa sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ 25 uA cascode
xmnc_n oa_n vbnc sink_n vssa sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ 25 uA cascode
xmsink_p sink_p vbn vssa vssa sky130_fd_pr__nfet_01v8 w=125 l=6 nf=10 ad=18.125 as=21.75 pd=127.9 ps=153.48 $ 25 uA, 12.5 um fingers for latch-up distance; 1/f current noise falls as 1/L^2
xmsink_n sink_n vbn vssa vssa sky130_fd_pr__nfet_01v8 w=125 l=6 nf=10 ad=18.125 as=21.75 pd=127.9 ps=153.48 $ 25 uA, 12.5 um fingers for latch-up distance; 1/f current noise falls as 1/L^2

* switched-capacitor common-mode feedback
* The cmc-side switches pass about 0.7 V, where an NMOS alone is fast enough, and are
* kept small, because their charge injection on Cr sets the output common mode. The
* 8/16 um transmission gates put 20 to 36 mV on it in reset at ff_hot.
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xcrp crp_o crp_c sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xcrn crn_o crn_c sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xsrpo_n crp_o ph1 vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 ns into 50 fF at 0.9 V, ss_cold
xsrpo_p crp_o ph1b vcm vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 ns into 50 fF at 0.9 V, ss_cold
xsrpc_n crp_c ph1 ibias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 ns into 50 fF at 0.7 V, ss_cold
xsspo_n crp_o ph2 outp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the vcm side
xsspo_p crp_o ph2b outp vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the vcm side
xsspc_n crp_c ph2 cmc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refresh side
xsrno_n crn_o ph1 vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xsrno_p crn_o ph1b vcm vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side
xsrnc_n crn_c ph1 ibias vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refresh side
xssno_n crn_o ph2 outn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xssno_p crn_o ph2b outn vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side
xssnc_n crn_c ph2 cmc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refresh side

* DAC gating
* The DAC is held off in reset, because the clocks keep running and each reset ph2
* would put input and DAC charge on Ci, which the reset switch clears only slowly at
* the cold corner.
xgdp_a nand_d ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgdp_b nand_d d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgdn_a nand_d ph2 gd_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgdn_b gd_mid d gd_low vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgdn_c gd_low rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgdp_c nand_d rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgbp_a nand_db ph2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgbp_b nand_db db vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgbn_a nand_db ph2 gb_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgbn_b gb_mid db gb_low vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgbn_c gb_low rstb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum stack
xgbp_c nand_db rstb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xgip_d and_d nand_d vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for power-down leakage
xgin_d and_d nand_d vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 4 um gate
xgip_b and_db nand_db vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for power-down leakage
xgin_b and_db nand_db vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one 4 um gate
xgrp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for power-down leakage, drives 0.5 pF of gates
xgrn rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset is slow

* p side, bootstrapped input switch
xsw_p inp bg_p bp_p vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.3 ns into Cs1 at constant Vgs
xbcap_p by_p bx_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, about 8 times the gate load
xbchg_p by_p bg_p vdda by_p sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 150 fF within a phase
xbbot_p bx_p ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 150 fF within a phase
xboff_p bk_p ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate discharge
xbcas_p bg_p vdda bk_p vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the boosted gate off xboff
xbtop_p by_p bq_p bg_p by_p sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long because it holds the rail when off
xbin_p bx_p bg_p inp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the cap onto the input
xbqup_p bq_p ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xbqg_p bq_p bg_p bx_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xbtop on while boosted
xbqs_p bq_p ph1 bx_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost

* p side, DAC and top plate
xsrefp_p refp nand_d bp_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 from 1.3 V
xsrefn_p refn and_db bp_p vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs1 from 0.5 V
xstop1_p refp ph1eb tp_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 at 1.3 V
xstop2_p tp_p ph2eb vx_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 at 1.3 V
xrst_pn vx_p rst outp vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ with the PMOS, 93 kohm at 0.9 V, ss_cold, so 0.47 us on Ci1
xrst_pp vx_p rstb outp vdda sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ long for leakage across Ci1 at ff_hot

* p side, Cs1 of 4 units
xcs1p_1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1p_2 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1p_3 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1p_4 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

* p side, Ci1 of 20 units
xci1p_1 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_2 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_3 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_4 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_5 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_6 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_7 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_8 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_9 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_10 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_11 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_12 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_13 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_14 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_15 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_16 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_17 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_18 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_19 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1p_20 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

* n side, bootstrapped input switch
xsw_n inn bg_n bp_n vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.3 ns into Cs1 at constant Vgs
xbcap_n by_n bx_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, about 8 times the gate load
xbchg_n by_n bg_n vdda by_n sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 150 fF within a phase
xbbot_n bx_n ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 150 fF within a phase
xboff_n bk_n ph1b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate discharge
xbcas_n bg_n vdda bk_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the boosted gate off xboff
xbtop_n by_n bq_n bg_n by_n sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long because it holds the rail when off
xbin_n bx_n bg_n inn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the cap onto the input
xbqup_n bq_n ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xbqg_n bq_n bg_n bx_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xbtop on while boosted
xbqs_n bq_n ph1 bx_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost

* n side, DAC and top plate
xsrefp_n refp nand_db bp_n vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 from 1.3 V
xsrefn_n refn and_d bp_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs1 from 0.5 V
xstop1_n refp ph1eb tp_n vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 at 1.3 V
xstop2_n tp_n ph2eb vx_n vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into Cs1 at 1.3 V
xrst_nn vx_n rst outn vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ with the PMOS, 93 kohm at 0.9 V, ss_cold, so 0.47 us on Ci1
xrst_np vx_n rstb outn vdda sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ long for leakage across Ci1 at ff_hot

* n side, Cs1 of 4 units
xcs1n_1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1n_2 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1n_3 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcs1n_4 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

* n side, Ci1 of 20 units
xci1n_1 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_2 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_3 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_4 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_5 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_6 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_7 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_8 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_9 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_10 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_11 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_12 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_13 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_14 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_15 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_16 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_17 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_18 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_19 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci1n_20 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

.ends hackle_int1
