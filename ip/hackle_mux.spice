* hackle_mux: input multiplexer, one static low-Vt transmission gate a channel and side
*
* Channels: 0 laser bias, 1 received power, 2 temperature, 3 zero (both sides
* at VCM). outp and outn drive int1's inp and inn, in series with int1's own
* bootstrapped switch, which alone samples: the selected channel's gate stays on
* for the whole conversion and the others stay off, so nothing here moves with
* the clock and no charge is injected at the end of ph1. sel changes only while
* the sequencer holds the integrators in reset. PD holds every channel off.
*
* Low-Vt devices close the dead zone that a standard-Vt gate has around mid-rail
* at ss, -40 C and 1.62 V (247 kOhm at 0.9 V for 4/0.15 + 8/0.15): a 32/0.15 +
* 64/0.35 low-Vt gate takes 0.36 kOhm at 0.9 V there and 0.10 kOhm at 1.3 V, so
* the pair in series with int1's switch stays under 1 kOhm at every crossing.
* Each pfet's n-well sits on VDDA, the highest level on any input, so an input
* must not be driven above about 0.6 V while VDDA is off (doc/datasheet.md).
.subckt hackle_mux vdda vssa vin0p vin0n vin1p vin1n vin2p vin2n vcm sel3 sel2 sel1 sel0 pdb
+ outp outn

* gating, one NAND2 and inverter a channel, on VDDA
xg0 vdda vssa sel0 pdb g0 g0b hackle_mux_gate
xg1 vdda vssa sel1 pdb g1 g1b hackle_mux_gate
xg2 vdda vssa sel2 pdb g2 g2b hackle_mux_gate
xg3 vdda vssa sel3 pdb g3 g3b hackle_mux_gate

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

* gb = NAND(sel, pdb) drives the pfets, g = its complement the nfets; both are
* static through a conversion, so they are small
.subckt hackle_mux_gate vdda vssa sel pdb g gb
xna_p gb sel vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage; lifts 0.5 pF of pfet gates within 20 ns
xnb_p gb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for power-down leakage
xna_n gb sel gn1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two pulls 0.5 pF down within 20 ns
xnb_n gn1 pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two pulls 0.5 pF down within 20 ns
xi_p g gb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for power-down leakage, drives two 32 um gates
xi_n g gb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds g at VSSA in the unselected channels
.ends hackle_mux_gate

* low-Vt transmission gate from in to out, on while g is high and gb low
.subckt hackle_mux_switch vdda vssa in out g gb
xn in g out vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ carries the low half: 0.04 kohm at 0.5 V at ss, -40 C, 1.62 V
xp in gb out vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ twice the nfet's width for its mobility, carries the high half; the kit's least low-Vt pfet length
.ends hackle_mux_switch
