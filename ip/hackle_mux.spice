* hackle_mux: input multiplexer, one bootstrapped switch a channel and side
*
* Channels: 0 laser bias, 1 received power, 2 temperature, 3 zero (both sides
* at VCM). outp and outn drive int1's inp and inn, in series with int1's own
* bootstrapped switch, so the charge on Cs1 is still set where int1's top plate
* opens at ph1e. Each switch is clocked by its sel AND ph1 AND pdb: the selected
* channel's bootstrap runs on ph1, the others hold their switch gate at VSSA and
* their bootstrap capacitor charged. PD holds every channel off.
*
* Each switch copies the bootstrap of int1's input switch, with the bottom of
* its capacitor lifted onto the channel's input. The switch and its capacitor
* are twice int1's, so that the pair in series stays under 1 kOhm from VREFN to
* VREFP at every crossing, where int1's own switch, on its extraction, takes up
* to 0.81 kOhm.
.subckt hackle_mux vdda vssa vin0p vin0n vin1p vin1n vin2p vin2n vcm sel3 sel2 sel1 sel0 ph1 pdb
+ outp outn

* gating, one NAND3 and inverter a channel, on VDDA
xg0 vdda vssa sel0 ph1 pdb g0 g0b hackle_mux_gate
xg1 vdda vssa sel1 ph1 pdb g1 g1b hackle_mux_gate
xg2 vdda vssa sel2 ph1 pdb g2 g2b hackle_mux_gate
xg3 vdda vssa sel3 ph1 pdb g3 g3b hackle_mux_gate

* switches
xs0p vdda vssa vin0p outp g0 g0b hackle_mux_switch
xs0n vdda vssa vin0n outn g0 g0b hackle_mux_switch
xs1p vdda vssa vin1p outp g1 g1b hackle_mux_switch
xs1n vdda vssa vin1n outn g1 g1b hackle_mux_switch
xs2p vdda vssa vin2p outp g2 g2b hackle_mux_switch
xs2n vdda vssa vin2n outn g2 g2b hackle_mux_switch
xs3p vdda vssa vcm outp g3 g3b hackle_mux_switch
xs3n vdda vssa vcm outn g3 g3b hackle_mux_switch
.ends hackle_mux

* gb = NAND(sel, ph1, pdb), g = its complement
.subckt hackle_mux_gate vdda vssa sel ph1 pdb g gb
xna_p gb sel vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xnb_p gb ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xnc_p gb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xna_n gb ph1 gn1 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ph1 at the output, so turn-on follows ph1 within 1 ns
xnb_n gn1 sel gn2 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three pulls 10 fF down within 1 ns
xnc_n gn2 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three pulls 10 fF down within 1 ns
xi_p g gb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for power-down leakage, drives four 1 um gates
xi_n g gb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds g low, and the boost off, in the unselected channels
.ends hackle_mux_gate

* bootstrapped NMOS switch from in to out, on while g is high
.subckt hackle_mux_switch vdda vssa in out g gb
xsw in bg out vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice int1's switch: 0.08 kohm beside int1's 0.81 kohm at 1.3 V at ss, -40 C, 1.62 V, low R and C
xbcap by bx sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF, about 8 times the gate load
xbchg by bg vdda by sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 300 fF within a phase, and holds it charged while unselected
xbbot bx gb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 300 fF within a phase
xboff bk gb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the gate at VSSA while unselected
xbcas bg vdda bk vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the boosted gate off xboff
xbtop by bq bg by sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long because it holds the rail when off
xbin bx bg in vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the cap onto the channel's input
xbqup bq g vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xbqg bq bg bx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds xbtop on while boosted
xbqs bq g bx vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the boost
.ends hackle_mux_switch
