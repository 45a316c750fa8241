* hackle second integrator
.subckt hackle_int2 vdda vssa inp inn refp refn vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb d db rst oa_p oa_n outp outn vx_p vx_n cmc ibias

* bias
* The sinks carry the top current less the pair current, so a mirror error reaches
* them doubled and the CMFB must move cmc to absorb it. The mirrors are 2 um long
* and the vbp branch runs at 4 uA to hold the output common mode near VCM.
xmb_in ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 uA pin diode of 2/2 fingers, also the cmc refresh level
xmbp_n vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 uA into the vbp diode
xmbp_p vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half a current source at 4 uA
xmbpc_n vbpc ibias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xmbpc_p vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the int1 diode at half the current
xmbnc_p vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA from vbp, a cascode bias that needs no matched finger
xmbnc_n vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the int1 diode at half the current

* folded cascode
xmtail tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 uA
xmin_p fold_p vx_p tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 4 uA in weak inversion, small for the fold pole
xmin_n fold_n vx_n tail vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 4 uA in weak inversion, small for the fold pole
xmtop_p fold_p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 8 uA, pair current plus 4 uA
xmtop_n fold_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 8 uA, pair current plus 4 uA
xmpc_p oa_p vbpc fold_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA, short for a high fold pole
xmpc_n oa_n vbpc fold_n vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA, short for a high fold pole
xmnc_p oa_p vbnc sink_p vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA cascode
xmnc_n oa_n vbnc sink_n vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA cascode
xmsink_p sink_p cmc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ pin diode fingers, 4 uA at cmc = ibias
xmsink_n sink_n cmc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ pin diode fingers, 4 uA at cmc = ibias

* switched-capacitor common-mode feedback
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xcrp crp_o crp_c sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xcrn crn_o crn_c sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF
xsrpo_n crp_o ph1 vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 ns into 50 fF at 0.9 V, ss_cold
xsrpo_p crp_o ph1b vcm vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 ns into 50 fF at 0.9 V, ss_cold
xsrpc_n crp_c ph1 ibias vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the vcm side
xsrpc_p crp_c ph1b ibias vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the vcm side
xsspo_n crp_o ph2 outp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the vcm side
xsspo_p crp_o ph2b outp vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the vcm side
xsspc_n crp_c ph2 cmc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the vcm side
xsspc_p crp_c ph2b cmc vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the vcm side
xsrno_n crn_o ph1 vcm vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xsrno_p crn_o ph1b vcm vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side
xsrnc_n crn_c ph1 ibias vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xsrnc_p crn_c ph1b ibias vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side
xssno_n crn_o ph2 outn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xssno_p crn_o ph2b outn vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side
xssnc_n crn_c ph2 cmc vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the p side
xssnc_p crn_c ph2b cmc vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as the p side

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
xgrp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for power-down leakage
xgrn rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset is slow

* p side, input sampling
xsin_pn inp ph1 bs_p vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cs2 at 0.9 V, ss_cold
xsin_pp inp ph1b bs_p vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 10 ns into Cs2 at 0.9 V, ss_cold
xscm_pn vcm ph2 bs_p vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cs2 at 0.9 V, ss_cold
xscm_pp vcm ph2b bs_p vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 10 ns into Cs2 at 0.9 V, ss_cold

* p side, DAC
xsdcm_pn vcm ph1 bd_p vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 ns into Cd2 at 0.9 V, ss_cold
xsdcm_pp vcm ph1b bd_p vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cd2 at 0.9 V, ss_cold
xsrefp_p refp nand_d bd_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns into Cd2 from 1.3 V
xsrefn_p refn and_db bd_p vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns into Cd2 from 0.5 V

* p side, top plate and reset
xstop1_p refp ph1eb tp_p vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs2 and Cd2 at 1.3 V
xstop2_p tp_p ph2eb vx_p vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs2 and Cd2 at 1.3 V
xrst_pn vx_p rst outp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 0.5 pF within a few clocks at ss_cold
xrst_pp vx_p rstb outp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for leakage across Ci2 at ff_hot

* p side, capacitors
xcs2p tp_p bs_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcd2p tp_p bd_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.40 of a unit with the kit edge term
xci2p_1 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci2p_2 vx_p outp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

* n side, input sampling
xsin_nn inn ph1 bs_n vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cs2 at 0.9 V, ss_cold
xsin_np inn ph1b bs_n vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 10 ns into Cs2 at 0.9 V, ss_cold
xscm_nn vcm ph2 bs_n vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cs2 at 0.9 V, ss_cold
xscm_np vcm ph2b bs_n vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 10 ns into Cs2 at 0.9 V, ss_cold

* n side, DAC
xsdcm_nn vcm ph1 bd_n vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 ns into Cd2 at 0.9 V, ss_cold
xsdcm_np vcm ph1b bd_n vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 10 ns into Cd2 at 0.9 V, ss_cold
xsrefp_n refp nand_db bd_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns into Cd2 from 1.3 V
xsrefn_n refn and_d bd_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 ns into Cd2 from 0.5 V

* n side, top plate and reset
xstop1_n refp ph1eb tp_n vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs2 and Cd2 at 1.3 V
xstop2_n tp_n ph2eb vx_n vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into Cs2 and Cd2 at 1.3 V
xrst_nn vx_n rst outn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 0.5 pF within a few clocks at ss_cold
xrst_np vx_n rstb outn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ long for leakage across Ci2 at ff_hot

* n side, capacitors
xcs2n tp_n bs_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xcd2n tp_n bd_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.40 of a unit with the kit edge term
xci2n_1 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit
xci2n_2 vx_n outn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF unit

* estimated wire loads
cw_vxp vx_p vssa 10f $ estimated wire load
cw_vxn vx_n vssa 10f $ estimated wire load
cw_outp outp vssa 20f $ estimated wire load
cw_outn outn vssa 20f $ estimated wire load
cw_oap oa_p vssa 5f $ estimated wire load
cw_oan oa_n vssa 5f $ estimated wire load
cw_foldp fold_p vssa 3f $ estimated wire load
cw_foldn fold_n vssa 3f $ estimated wire load
cw_tpp tp_p vssa 10f $ estimated wire load
cw_tpn tp_n vssa 10f $ estimated wire load
cw_bsp bs_p vssa 10f $ estimated wire load
cw_bsn bs_n vssa 10f $ estimated wire load
cw_cmc cmc vssa 10f $ estimated wire load
cw_ibias ibias vssa 20f $ estimated wire load
.ends hackle_int2
