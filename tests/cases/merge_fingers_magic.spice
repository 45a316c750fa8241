* cell_x, extracted by Magic
* A hand-written test netlist in the form of signoff extract's output: three
* fingers of one NMOS (the middle one drawn reversed), two PMOS fingers of
* another width, a single device, a MIM capacitor and a wiring capacitor.
.subckt cell_x a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=0.5
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=4 l=0.15
X4 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=4 l=0.15
X5 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2
+ l=1
X6 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 a b 1.5e-15
.ends cell_x
